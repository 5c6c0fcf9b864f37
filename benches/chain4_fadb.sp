chain4_fadb: ripple chain of 4 ember_fadb_1
* Written by `python -m ember.benches --write benches` from ember/benches/decks.py; do not edit.

* vdut feeds the cell and the last inverter of each driver; the power is taken from it
vdut vdut 0 {vdd}
vbench vbench 0 {vdd}

* A: source and reference driver
vsource_a source_a 0 pwl(0p 0 24000p 0 24100p {vdd} 27000p {vdd} 27100p 0 30000p 0
+ 30100p {vdd} 33000p {vdd} 33100p 0 36000p 0 36100p {vdd} 39000p {vdd}
+ 39100p 0 42000p 0 42100p {vdd} 45000p {vdd} 45100p 0 63000p 0
+ 63100p {vdd} 66000p {vdd} 66100p 0 69000p 0 69100p {vdd} 72000p {vdd}
+ 72100p 0 75000p 0 75100p {vdd} 78000p {vdd} 78100p 0 81000p 0
+ 81100p {vdd} 84000p {vdd} 84100p 0 96000p 0 96100p {vdd} 99000p {vdd}
+ 99100p 0 102000p 0 102100p {vdd} 105000p {vdd} 105100p 0 108000p 0
+ 108100p {vdd} 111000p {vdd} 111100p 0 114000p 0 114100p {vdd} 117000p {vdd}
+ 117100p 0 123000p 0 123100p {vdd} 126000p {vdd} 126100p 0 129000p 0
+ 129100p {vdd} 132000p {vdd} 132100p 0 135000p 0 135100p {vdd} 138000p {vdd}
+ 138100p 0 141000p 0 141100p {vdd} 192000p {vdd} 192100p 0)
xrefer1_a source_a refmiddle_a vbench 0 ember_inv_1
xrefer2_a refmiddle_a ref_a vbench 0 ember_inv_1
xrefload_a ref_a refload_a vbench 0 ember_inv_1

* B: source and reference driver
vsource_b source_b 0 pwl(0p 0 12000.001p 0 12100.001p {vdd} 15000.001p {vdd} 15100.001p 0 18000.001p 0
+ 18100.001p {vdd} 21000.001p {vdd} 21100.001p 0 36000.001p 0 36100.001p {vdd} 39000.001p {vdd}
+ 39100.001p 0 42000.001p 0 42100.001p {vdd} 45000.001p {vdd} 45100.001p 0 51000.001p 0
+ 51100.001p {vdd} 54000.001p {vdd} 54100.001p 0 57000.001p 0 57100.001p {vdd} 60000.001p {vdd}
+ 60100.001p 0 75000.001p 0 75100.001p {vdd} 78000.001p {vdd} 78100.001p 0 81000.001p 0
+ 81100.001p {vdd} 96000.001p {vdd} 96100.001p 0 99000.001p 0 99100.001p {vdd} 102000.001p {vdd}
+ 102100.001p 0 105000.001p 0 105100.001p {vdd} 123000.001p {vdd} 123100.001p 0 126000.001p 0
+ 126100.001p {vdd} 129000.001p {vdd} 129100.001p 0 132000.001p 0 132100.001p {vdd} 144000.001p {vdd}
+ 144100.001p 0 156000.001p 0 156100.001p {vdd} 159000.001p {vdd} 159100.001p 0 162000.001p 0
+ 162100.001p {vdd} 165000.001p {vdd} 165100.001p 0 171000.001p 0 171100.001p {vdd} 174000.001p {vdd}
+ 174100.001p 0 177000.001p 0 177100.001p {vdd} 192000.001p {vdd} 192100.001p 0)
xrefer1_b source_b refmiddle_b vbench 0 ember_inv_1
xrefer2_b refmiddle_b ref_b vbench 0 ember_inv_1
xrefload_b ref_b refload_b vbench 0 ember_inv_1

* CI: source and reference driver
vsource_ci source_ci 0 pwl(0p 0 6000.002p 0 6100.002p {vdd} 9000.002p {vdd} 9100.002p 0 18000.002p 0
+ 18100.002p {vdd} 21000.002p {vdd} 21100.002p 0 30000.002p 0 30100.002p {vdd} 33000.002p {vdd}
+ 33100.002p 0 42000.002p 0 42100.002p {vdd} 51000.002p {vdd} 51100.002p 0 54000.002p 0
+ 54100.002p {vdd} 63000.002p {vdd} 63100.002p 0 66000.002p 0 66100.002p {vdd} 75000.002p {vdd}
+ 75100.002p 0 78000.002p 0 78100.002p {vdd} 84000.002p {vdd} 84100.002p 0 90000.002p 0
+ 90100.002p {vdd} 93000.002p {vdd} 93100.002p 0 102000.002p 0 102100.002p {vdd} 105000.002p {vdd}
+ 105100.002p 0 114000.002p 0 114100.002p {vdd} 123000.002p {vdd} 123100.002p 0 126000.002p 0
+ 126100.002p {vdd} 135000.002p {vdd} 135100.002p 0 138000.002p 0 138100.002p {vdd} 144000.002p {vdd}
+ 144100.002p 0 150000.002p 0 150100.002p {vdd} 153000.002p {vdd} 153100.002p 0 162000.002p 0
+ 162100.002p {vdd} 171000.002p {vdd} 171100.002p 0 174000.002p 0 174100.002p {vdd} 180000.002p {vdd}
+ 180100.002p 0 186000.002p 0 186100.002p {vdd} 192000.002p {vdd} 192100.002p 0)
xrefer1_ci source_ci refmiddle_ci vbench 0 ember_inv_1
xrefer2_ci refmiddle_ci ref_ci vbench 0 ember_inv_1
xrefload_ci ref_ci refload_ci vbench 0 ember_inv_1

* each stage has drivers of its own on A and B; CI enters the first
xdrive1_ci1 source_ci middle_ci1 vbench 0 ember_inv_1
xdrive2_ci1 middle_ci1 ci1 vdut 0 ember_inv_1
xdrive1_a1 source_a middle_a1 vbench 0 ember_inv_1
xdrive2_a1 middle_a1 a1 vdut 0 ember_inv_1
xdrive1_b1 source_b middle_b1 vbench 0 ember_inv_1
xdrive2_b1 middle_b1 b1 vdut 0 ember_inv_1
xdrive1_a2 source_a middle_a2 vbench 0 ember_inv_1
xdrive2_a2 middle_a2 a2 vdut 0 ember_inv_1
xdrive1_b2 source_b middle_b2 vbench 0 ember_inv_1
xdrive2_b2 middle_b2 b2 vdut 0 ember_inv_1
xdrive1_a3 source_a middle_a3 vbench 0 ember_inv_1
xdrive2_a3 middle_a3 a3 vdut 0 ember_inv_1
xdrive1_b3 source_b middle_b3 vbench 0 ember_inv_1
xdrive2_b3 middle_b3 b3 vdut 0 ember_inv_1
xdrive1_a4 source_a middle_a4 vbench 0 ember_inv_1
xdrive2_a4 middle_a4 a4 vdut 0 ember_inv_1
xdrive1_b4 source_b middle_b4 vbench 0 ember_inv_1
xdrive2_b4 middle_b4 b4 vdut 0 ember_inv_1

* stage 1
xdut1 a1 b1 ci1 s1 ci2 vdut 0 ember_fadb_1
xload_s1 s1 0 latch_q_s1 vbench 0 ember_latp_1
cwire_s1 s1 0 2f

* stage 2
xdut2 a2 b2 ci2 s2 ci3 vdut 0 ember_fadb_1
xload_s2 s2 0 latch_q_s2 vbench 0 ember_latp_1
cwire_s2 s2 0 2f

* stage 3
xdut3 a3 b3 ci3 s3 ci4 vdut 0 ember_fadb_1
xload_s3 s3 0 latch_q_s3 vbench 0 ember_latp_1
cwire_s3 s3 0 2f

* stage 4
xdut4 a4 b4 ci4 s4 co4 vdut 0 ember_fadb_1
xload_s4 s4 0 latch_q_s4 vbench 0 ember_latp_1
cwire_s4 s4 0 2f
xload_co4 co4 0 latch_q_co4 vbench 0 ember_latp_1
cwire_co4 co4 0 2f

.control
set wr_singlescale
set wr_vecnames
set numdgt=12
save v(ref_a) v(ref_b) v(ref_ci) v(s4) i(vdut)
tran 10p 195n 0 10p
wrdata wave.txt v(ref_a) v(ref_b) v(ref_ci) v(s4) i(vdut)
echo "pattern done"
.endc
.end
