module1: H and HB inside ember_fadb_1
* Written by `python -m ember.benches --write benches` from ember/benches/decks.py; do not edit.

* vdut feeds the cell and the last inverter of each driver; the power is taken from it
vdut vdut 0 {vdd}
vbench vbench 0 {vdd}

* A: driver and reference driver
vsource_a source_a 0 pwl(0n 0 40n 0 40.1n {vdd} 45n {vdd} 45.1n 0 50n 0
+ 50.1n {vdd} 55n {vdd} 55.1n 0 60n 0 60.1n {vdd} 65n {vdd}
+ 65.1n 0 70n 0 70.1n {vdd} 75n {vdd} 75.1n 0 105n 0
+ 105.1n {vdd} 110n {vdd} 110.1n 0 115n 0 115.1n {vdd} 120n {vdd}
+ 120.1n 0 125n 0 125.1n {vdd} 130n {vdd} 130.1n 0 135n 0
+ 135.1n {vdd} 140n {vdd} 140.1n 0 160n 0 160.1n {vdd} 165n {vdd}
+ 165.1n 0 170n 0 170.1n {vdd} 175n {vdd} 175.1n 0 180n 0
+ 180.1n {vdd} 185n {vdd} 185.1n 0 190n 0 190.1n {vdd} 195n {vdd}
+ 195.1n 0 205n 0 205.1n {vdd} 210n {vdd} 210.1n 0 215n 0
+ 215.1n {vdd} 220n {vdd} 220.1n 0 225n 0 225.1n {vdd} 230n {vdd}
+ 230.1n 0 235n 0 235.1n {vdd} 320n {vdd} 320.1n 0)
xdrive1_a source_a middle_a vbench 0 ember_inv_1
xdrive2_a middle_a a vdut 0 ember_inv_1
xrefer1_a source_a refmiddle_a vbench 0 ember_inv_1
xrefer2_a refmiddle_a ref_a vbench 0 ember_inv_1
xrefload_a ref_a refload_a vbench 0 ember_inv_1

* B: driver and reference driver
vsource_b source_b 0 pwl(0n 0 20n 0 20.1n {vdd} 25n {vdd} 25.1n 0 30n 0
+ 30.1n {vdd} 35n {vdd} 35.1n 0 60n 0 60.1n {vdd} 65n {vdd}
+ 65.1n 0 70n 0 70.1n {vdd} 75n {vdd} 75.1n 0 85n 0
+ 85.1n {vdd} 90n {vdd} 90.1n 0 95n 0 95.1n {vdd} 100n {vdd}
+ 100.1n 0 125n 0 125.1n {vdd} 130n {vdd} 130.1n 0 135n 0
+ 135.1n {vdd} 160n {vdd} 160.1n 0 165n 0 165.1n {vdd} 170n {vdd}
+ 170.1n 0 175n 0 175.1n {vdd} 205n {vdd} 205.1n 0 210n 0
+ 210.1n {vdd} 215n {vdd} 215.1n 0 220n 0 220.1n {vdd} 240n {vdd}
+ 240.1n 0 260n 0 260.1n {vdd} 265n {vdd} 265.1n 0 270n 0
+ 270.1n {vdd} 275n {vdd} 275.1n 0 285n 0 285.1n {vdd} 290n {vdd}
+ 290.1n 0 295n 0 295.1n {vdd} 320n {vdd} 320.1n 0)
xdrive1_b source_b middle_b vbench 0 ember_inv_1
xdrive2_b middle_b b vdut 0 ember_inv_1
xrefer1_b source_b refmiddle_b vbench 0 ember_inv_1
xrefer2_b refmiddle_b ref_b vbench 0 ember_inv_1
xrefload_b ref_b refload_b vbench 0 ember_inv_1

* CI: driver and reference driver
vsource_ci source_ci 0 pwl(0n 0 10n 0 10.1n {vdd} 15n {vdd} 15.1n 0 30n 0
+ 30.1n {vdd} 35n {vdd} 35.1n 0 50n 0 50.1n {vdd} 55n {vdd}
+ 55.1n 0 70n 0 70.1n {vdd} 85n {vdd} 85.1n 0 90n 0
+ 90.1n {vdd} 105n {vdd} 105.1n 0 110n 0 110.1n {vdd} 125n {vdd}
+ 125.1n 0 130n 0 130.1n {vdd} 140n {vdd} 140.1n 0 150n 0
+ 150.1n {vdd} 155n {vdd} 155.1n 0 170n 0 170.1n {vdd} 175n {vdd}
+ 175.1n 0 190n 0 190.1n {vdd} 205n {vdd} 205.1n 0 210n 0
+ 210.1n {vdd} 225n {vdd} 225.1n 0 230n 0 230.1n {vdd} 240n {vdd}
+ 240.1n 0 250n 0 250.1n {vdd} 255n {vdd} 255.1n 0 270n 0
+ 270.1n {vdd} 285n {vdd} 285.1n 0 290n 0 290.1n {vdd} 300n {vdd}
+ 300.1n 0 310n 0 310.1n {vdd} 320n {vdd} 320.1n 0)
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
save v(ref_a) v(ref_b) v(ref_ci) v(s) v(co) v(xdut.h) v(xdut.hb) i(vdut)
tran 20p 325n 0 20p
wrdata wave.txt v(ref_a) v(ref_b) v(ref_ci) v(s) v(co) v(xdut.h) v(xdut.hb) i(vdut)
echo "pattern done"
.endc
.end
