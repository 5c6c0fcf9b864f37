fa64_fadb_walk: ember_fadb_1 over the 64 input-to-input transitions, each once
* Written by `python -m ember.benches --write benches` from ember/benches/decks.py; do not edit.

* vdut feeds the cell and the last inverter of each driver; the power is taken from it
vdut vdut 0 {vdd}
vbench vbench 0 {vdd}

* A: driver and reference driver
vsource_a source_a 0 pwl(0n 0 16n 0 16.1n {vdd} 18n {vdd} 18.1n 0 20n 0
+ 20.1n {vdd} 22n {vdd} 22.1n 0 24n 0 24.1n {vdd} 26n {vdd}
+ 26.1n 0 28n 0 28.1n {vdd} 30n {vdd} 30.1n 0 42n 0
+ 42.1n {vdd} 44n {vdd} 44.1n 0 46n 0 46.1n {vdd} 48n {vdd}
+ 48.1n 0 50n 0 50.1n {vdd} 52n {vdd} 52.1n 0 54n 0
+ 54.1n {vdd} 56n {vdd} 56.1n 0 64n 0 64.1n {vdd} 66n {vdd}
+ 66.1n 0 68n 0 68.1n {vdd} 70n {vdd} 70.1n 0 72n 0
+ 72.1n {vdd} 74n {vdd} 74.1n 0 76n 0 76.1n {vdd} 78n {vdd}
+ 78.1n 0 82n 0 82.1n {vdd} 84n {vdd} 84.1n 0 86n 0
+ 86.1n {vdd} 88n {vdd} 88.1n 0 90n 0 90.1n {vdd} 92n {vdd}
+ 92.1n 0 94n 0 94.1n {vdd} 128n {vdd} 128.1n 0)
xdrive1_a source_a middle_a vbench 0 ember_inv_1
xdrive2_a middle_a a vdut 0 ember_inv_1
xrefer1_a source_a refmiddle_a vbench 0 ember_inv_1
xrefer2_a refmiddle_a ref_a vbench 0 ember_inv_1
xrefload_a ref_a refload_a vbench 0 ember_inv_1

* B: driver and reference driver
vsource_b source_b 0 pwl(0n 0 8n 0 8.1n {vdd} 10n {vdd} 10.1n 0 12n 0
+ 12.1n {vdd} 14n {vdd} 14.1n 0 24n 0 24.1n {vdd} 26n {vdd}
+ 26.1n 0 28n 0 28.1n {vdd} 30n {vdd} 30.1n 0 34n 0
+ 34.1n {vdd} 36n {vdd} 36.1n 0 38n 0 38.1n {vdd} 40n {vdd}
+ 40.1n 0 50n 0 50.1n {vdd} 52n {vdd} 52.1n 0 54n 0
+ 54.1n {vdd} 64n {vdd} 64.1n 0 66n 0 66.1n {vdd} 68n {vdd}
+ 68.1n 0 70n 0 70.1n {vdd} 82n {vdd} 82.1n 0 84n 0
+ 84.1n {vdd} 86n {vdd} 86.1n 0 88n 0 88.1n {vdd} 96n {vdd}
+ 96.1n 0 104n 0 104.1n {vdd} 106n {vdd} 106.1n 0 108n 0
+ 108.1n {vdd} 110n {vdd} 110.1n 0 114n 0 114.1n {vdd} 116n {vdd}
+ 116.1n 0 118n 0 118.1n {vdd} 128n {vdd} 128.1n 0)
xdrive1_b source_b middle_b vbench 0 ember_inv_1
xdrive2_b middle_b b vdut 0 ember_inv_1
xrefer1_b source_b refmiddle_b vbench 0 ember_inv_1
xrefer2_b refmiddle_b ref_b vbench 0 ember_inv_1
xrefload_b ref_b refload_b vbench 0 ember_inv_1

* CI: driver and reference driver
vsource_ci source_ci 0 pwl(0n 0 4n 0 4.1n {vdd} 6n {vdd} 6.1n 0 12n 0
+ 12.1n {vdd} 14n {vdd} 14.1n 0 20n 0 20.1n {vdd} 22n {vdd}
+ 22.1n 0 28n 0 28.1n {vdd} 34n {vdd} 34.1n 0 36n 0
+ 36.1n {vdd} 42n {vdd} 42.1n 0 44n 0 44.1n {vdd} 50n {vdd}
+ 50.1n 0 52n 0 52.1n {vdd} 56n {vdd} 56.1n 0 60n 0
+ 60.1n {vdd} 62n {vdd} 62.1n 0 68n 0 68.1n {vdd} 70n {vdd}
+ 70.1n 0 76n 0 76.1n {vdd} 82n {vdd} 82.1n 0 84n 0
+ 84.1n {vdd} 90n {vdd} 90.1n 0 92n 0 92.1n {vdd} 96n {vdd}
+ 96.1n 0 100n 0 100.1n {vdd} 102n {vdd} 102.1n 0 108n 0
+ 108.1n {vdd} 114n {vdd} 114.1n 0 116n 0 116.1n {vdd} 120n {vdd}
+ 120.1n 0 124n 0 124.1n {vdd} 128n {vdd} 128.1n 0)
xdrive1_ci source_ci middle_ci vbench 0 ember_inv_1
xdrive2_ci middle_ci ci vdut 0 ember_inv_1
xrefer1_ci source_ci refmiddle_ci vbench 0 ember_inv_1
xrefer2_ci refmiddle_ci ref_ci vbench 0 ember_inv_1
xrefload_ci ref_ci refload_ci vbench 0 ember_inv_1

* adder and its loads
xdut a b ci s co vdut 0 ember_fadb_1
xload_s s 0 latch_q_s vbench 0 ember_latp_1
cwire_s s 0 2f
xload_co co 0 latch_q_co vbench 0 ember_latp_1
cwire_co co 0 2f

.control
set wr_singlescale
set wr_vecnames
save v(ref_a) v(ref_b) v(ref_ci) v(s) v(co) i(vdut)
tran 5p 130n 0 5p
wrdata wave.txt v(ref_a) v(ref_b) v(ref_ci) v(s) v(co) i(vdut)
echo "pattern done"
.endc
.end
