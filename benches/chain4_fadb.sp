chain4_fadb: ripple chain of 4 ember_fadb_1
* Written by `python -m ember.benches --write benches` from ember/benches/decks.py; do not edit.

* vdut feeds the cell and the last inverter of each driver; the power is taken from it
vdut vdut 0 {vdd}
vbench vbench 0 {vdd}

* A: source and reference driver
vsource_a source_a 0 pwl(0n 0 24n 0 24.1n {vdd} 27n {vdd} 27.1n 0 30n 0
+ 30.1n {vdd} 33n {vdd} 33.1n 0 36n 0 36.1n {vdd} 39n {vdd}
+ 39.1n 0 42n 0 42.1n {vdd} 45n {vdd} 45.1n 0 63n 0
+ 63.1n {vdd} 66n {vdd} 66.1n 0 69n 0 69.1n {vdd} 72n {vdd}
+ 72.1n 0 75n 0 75.1n {vdd} 78n {vdd} 78.1n 0 81n 0
+ 81.1n {vdd} 84n {vdd} 84.1n 0 96n 0 96.1n {vdd} 99n {vdd}
+ 99.1n 0 102n 0 102.1n {vdd} 105n {vdd} 105.1n 0 108n 0
+ 108.1n {vdd} 111n {vdd} 111.1n 0 114n 0 114.1n {vdd} 117n {vdd}
+ 117.1n 0 123n 0 123.1n {vdd} 126n {vdd} 126.1n 0 129n 0
+ 129.1n {vdd} 132n {vdd} 132.1n 0 135n 0 135.1n {vdd} 138n {vdd}
+ 138.1n 0 141n 0 141.1n {vdd} 192n {vdd} 192.1n 0)
xrefer1_a source_a refmiddle_a vbench 0 ember_inv_1
xrefer2_a refmiddle_a ref_a vbench 0 ember_inv_1
xrefload_a ref_a refload_a vbench 0 ember_inv_1

* B: source and reference driver
vsource_b source_b 0 pwl(0n 0 12n 0 12.1n {vdd} 15n {vdd} 15.1n 0 18n 0
+ 18.1n {vdd} 21n {vdd} 21.1n 0 36n 0 36.1n {vdd} 39n {vdd}
+ 39.1n 0 42n 0 42.1n {vdd} 45n {vdd} 45.1n 0 51n 0
+ 51.1n {vdd} 54n {vdd} 54.1n 0 57n 0 57.1n {vdd} 60n {vdd}
+ 60.1n 0 75n 0 75.1n {vdd} 78n {vdd} 78.1n 0 81n 0
+ 81.1n {vdd} 96n {vdd} 96.1n 0 99n 0 99.1n {vdd} 102n {vdd}
+ 102.1n 0 105n 0 105.1n {vdd} 123n {vdd} 123.1n 0 126n 0
+ 126.1n {vdd} 129n {vdd} 129.1n 0 132n 0 132.1n {vdd} 144n {vdd}
+ 144.1n 0 156n 0 156.1n {vdd} 159n {vdd} 159.1n 0 162n 0
+ 162.1n {vdd} 165n {vdd} 165.1n 0 171n 0 171.1n {vdd} 174n {vdd}
+ 174.1n 0 177n 0 177.1n {vdd} 192n {vdd} 192.1n 0)
xrefer1_b source_b refmiddle_b vbench 0 ember_inv_1
xrefer2_b refmiddle_b ref_b vbench 0 ember_inv_1
xrefload_b ref_b refload_b vbench 0 ember_inv_1

* CI: source and reference driver
vsource_ci source_ci 0 pwl(0n 0 6n 0 6.1n {vdd} 9n {vdd} 9.1n 0 18n 0
+ 18.1n {vdd} 21n {vdd} 21.1n 0 30n 0 30.1n {vdd} 33n {vdd}
+ 33.1n 0 42n 0 42.1n {vdd} 51n {vdd} 51.1n 0 54n 0
+ 54.1n {vdd} 63n {vdd} 63.1n 0 66n 0 66.1n {vdd} 75n {vdd}
+ 75.1n 0 78n 0 78.1n {vdd} 84n {vdd} 84.1n 0 90n 0
+ 90.1n {vdd} 93n {vdd} 93.1n 0 102n 0 102.1n {vdd} 105n {vdd}
+ 105.1n 0 114n 0 114.1n {vdd} 123n {vdd} 123.1n 0 126n 0
+ 126.1n {vdd} 135n {vdd} 135.1n 0 138n 0 138.1n {vdd} 144n {vdd}
+ 144.1n 0 150n 0 150.1n {vdd} 153n {vdd} 153.1n 0 162n 0
+ 162.1n {vdd} 171n {vdd} 171.1n 0 174n 0 174.1n {vdd} 180n {vdd}
+ 180.1n 0 186n 0 186.1n {vdd} 192n {vdd} 192.1n 0)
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
save v(ref_a) v(ref_b) v(ref_ci) v(s4) i(vdut)
tran 10p 195n 0 10p
wrdata wave.txt v(ref_a) v(ref_b) v(ref_ci) v(s4) i(vdut)
echo "pattern done"
.endc
.end
