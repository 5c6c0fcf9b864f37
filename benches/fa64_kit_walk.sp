fa64_kit_walk: the kit adder netlist over the 64 input-to-input transitions, each once
* Written by `python -m ember.benches --write benches` from ember/benches/decks.py; do not edit.

* vdut feeds the cell and the last inverter of each driver; the power is taken from it
vdut vdut 0 {vdd}
vbench vbench 0 {vdd}

.subckt kit_adder a b ci s co vdd vss
xsum1 xn1 a b vdd vss sg13g2_xnor2_1
xsum2 s xn1 ci vdd vss sg13g2_xnor2_1
xcarry1 cin_n ci vdd vss sg13g2_inv_1
xcarry2 n1 a b vdd vss sg13g2_nand2_1
xcarry3 co xn1 cin_n n1 vdd vss sg13g2_o21ai_1
.ends

* A: driver and reference driver
vsource_a source_a 0 pwl(0p 0 16000p 0 16100p {vdd} 18000p {vdd} 18100p 0 20000p 0
+ 20100p {vdd} 22000p {vdd} 22100p 0 24000p 0 24100p {vdd} 26000p {vdd}
+ 26100p 0 28000p 0 28100p {vdd} 30000p {vdd} 30100p 0 42000p 0
+ 42100p {vdd} 44000p {vdd} 44100p 0 46000p 0 46100p {vdd} 48000p {vdd}
+ 48100p 0 50000p 0 50100p {vdd} 52000p {vdd} 52100p 0 54000p 0
+ 54100p {vdd} 56000p {vdd} 56100p 0 64000p 0 64100p {vdd} 66000p {vdd}
+ 66100p 0 68000p 0 68100p {vdd} 70000p {vdd} 70100p 0 72000p 0
+ 72100p {vdd} 74000p {vdd} 74100p 0 76000p 0 76100p {vdd} 78000p {vdd}
+ 78100p 0 82000p 0 82100p {vdd} 84000p {vdd} 84100p 0 86000p 0
+ 86100p {vdd} 88000p {vdd} 88100p 0 90000p 0 90100p {vdd} 92000p {vdd}
+ 92100p 0 94000p 0 94100p {vdd} 128000p {vdd} 128100p 0)
xdrive1_a source_a middle_a vbench 0 ember_inv_1
xdrive2_a middle_a a vdut 0 ember_inv_1
xrefer1_a source_a refmiddle_a vbench 0 ember_inv_1
xrefer2_a refmiddle_a ref_a vbench 0 ember_inv_1
xrefload_a ref_a refload_a vbench 0 ember_inv_1

* B: driver and reference driver
vsource_b source_b 0 pwl(0p 0 8000.001p 0 8100.001p {vdd} 10000.001p {vdd} 10100.001p 0 12000.001p 0
+ 12100.001p {vdd} 14000.001p {vdd} 14100.001p 0 24000.001p 0 24100.001p {vdd} 26000.001p {vdd}
+ 26100.001p 0 28000.001p 0 28100.001p {vdd} 30000.001p {vdd} 30100.001p 0 34000.001p 0
+ 34100.001p {vdd} 36000.001p {vdd} 36100.001p 0 38000.001p 0 38100.001p {vdd} 40000.001p {vdd}
+ 40100.001p 0 50000.001p 0 50100.001p {vdd} 52000.001p {vdd} 52100.001p 0 54000.001p 0
+ 54100.001p {vdd} 64000.001p {vdd} 64100.001p 0 66000.001p 0 66100.001p {vdd} 68000.001p {vdd}
+ 68100.001p 0 70000.001p 0 70100.001p {vdd} 82000.001p {vdd} 82100.001p 0 84000.001p 0
+ 84100.001p {vdd} 86000.001p {vdd} 86100.001p 0 88000.001p 0 88100.001p {vdd} 96000.001p {vdd}
+ 96100.001p 0 104000.001p 0 104100.001p {vdd} 106000.001p {vdd} 106100.001p 0 108000.001p 0
+ 108100.001p {vdd} 110000.001p {vdd} 110100.001p 0 114000.001p 0 114100.001p {vdd} 116000.001p {vdd}
+ 116100.001p 0 118000.001p 0 118100.001p {vdd} 128000.001p {vdd} 128100.001p 0)
xdrive1_b source_b middle_b vbench 0 ember_inv_1
xdrive2_b middle_b b vdut 0 ember_inv_1
xrefer1_b source_b refmiddle_b vbench 0 ember_inv_1
xrefer2_b refmiddle_b ref_b vbench 0 ember_inv_1
xrefload_b ref_b refload_b vbench 0 ember_inv_1

* CI: driver and reference driver
vsource_ci source_ci 0 pwl(0p 0 4000.002p 0 4100.002p {vdd} 6000.002p {vdd} 6100.002p 0 12000.002p 0
+ 12100.002p {vdd} 14000.002p {vdd} 14100.002p 0 20000.002p 0 20100.002p {vdd} 22000.002p {vdd}
+ 22100.002p 0 28000.002p 0 28100.002p {vdd} 34000.002p {vdd} 34100.002p 0 36000.002p 0
+ 36100.002p {vdd} 42000.002p {vdd} 42100.002p 0 44000.002p 0 44100.002p {vdd} 50000.002p {vdd}
+ 50100.002p 0 52000.002p 0 52100.002p {vdd} 56000.002p {vdd} 56100.002p 0 60000.002p 0
+ 60100.002p {vdd} 62000.002p {vdd} 62100.002p 0 68000.002p 0 68100.002p {vdd} 70000.002p {vdd}
+ 70100.002p 0 76000.002p 0 76100.002p {vdd} 82000.002p {vdd} 82100.002p 0 84000.002p 0
+ 84100.002p {vdd} 90000.002p {vdd} 90100.002p 0 92000.002p 0 92100.002p {vdd} 96000.002p {vdd}
+ 96100.002p 0 100000.002p 0 100100.002p {vdd} 102000.002p {vdd} 102100.002p 0 108000.002p 0
+ 108100.002p {vdd} 114000.002p {vdd} 114100.002p 0 116000.002p 0 116100.002p {vdd} 120000.002p {vdd}
+ 120100.002p 0 124000.002p 0 124100.002p {vdd} 128000.002p {vdd} 128100.002p 0)
xdrive1_ci source_ci middle_ci vbench 0 ember_inv_1
xdrive2_ci middle_ci ci vdut 0 ember_inv_1
xrefer1_ci source_ci refmiddle_ci vbench 0 ember_inv_1
xrefer2_ci refmiddle_ci ref_ci vbench 0 ember_inv_1
xrefload_ci ref_ci refload_ci vbench 0 ember_inv_1

* adder and its loads
xdut a b ci s co vdut 0 kit_adder
xload_s s 0 latch_q_s vbench 0 ember_latp_1
cwire_s s 0 2f
xload_co co 0 latch_q_co vbench 0 ember_latp_1
cwire_co co 0 2f

.control
set wr_singlescale
set wr_vecnames
set numdgt=12
save v(ref_a) v(ref_b) v(ref_ci) v(s) v(co) i(vdut)
tran 5p 130n 0 5p
wrdata wave.txt v(ref_a) v(ref_b) v(ref_ci) v(s) v(co) i(vdut)
echo "pattern done"
.endc
.end
