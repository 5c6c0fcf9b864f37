module1: H and HB inside ember_fadb_1
* Written by `python -m ember.benches --write benches` from ember/benches/decks.py; do not edit.

* vdut feeds the cell and the last inverter of each driver; the power is taken from it
vdut vdut 0 {vdd}
vbench vbench 0 {vdd}

* A: driver and reference driver
vsource_a source_a 0 pwl(0p 0 40000p 0 40100p {vdd} 45000p {vdd} 45100p 0 50000p 0
+ 50100p {vdd} 55000p {vdd} 55100p 0 60000p 0 60100p {vdd} 65000p {vdd}
+ 65100p 0 70000p 0 70100p {vdd} 75000p {vdd} 75100p 0 105000p 0
+ 105100p {vdd} 110000p {vdd} 110100p 0 115000p 0 115100p {vdd} 120000p {vdd}
+ 120100p 0 125000p 0 125100p {vdd} 130000p {vdd} 130100p 0 135000p 0
+ 135100p {vdd} 140000p {vdd} 140100p 0 160000p 0 160100p {vdd} 165000p {vdd}
+ 165100p 0 170000p 0 170100p {vdd} 175000p {vdd} 175100p 0 180000p 0
+ 180100p {vdd} 185000p {vdd} 185100p 0 190000p 0 190100p {vdd} 195000p {vdd}
+ 195100p 0 205000p 0 205100p {vdd} 210000p {vdd} 210100p 0 215000p 0
+ 215100p {vdd} 220000p {vdd} 220100p 0 225000p 0 225100p {vdd} 230000p {vdd}
+ 230100p 0 235000p 0 235100p {vdd} 320000p {vdd} 320100p 0)
xdrive1_a source_a middle_a vbench 0 ember_inv_1
xdrive2_a middle_a a vdut 0 ember_inv_1
xrefer1_a source_a refmiddle_a vbench 0 ember_inv_1
xrefer2_a refmiddle_a ref_a vbench 0 ember_inv_1
xrefload_a ref_a refload_a vbench 0 ember_inv_1

* B: driver and reference driver
vsource_b source_b 0 pwl(0p 0 20000.001p 0 20100.001p {vdd} 25000.001p {vdd} 25100.001p 0 30000.001p 0
+ 30100.001p {vdd} 35000.001p {vdd} 35100.001p 0 60000.001p 0 60100.001p {vdd} 65000.001p {vdd}
+ 65100.001p 0 70000.001p 0 70100.001p {vdd} 75000.001p {vdd} 75100.001p 0 85000.001p 0
+ 85100.001p {vdd} 90000.001p {vdd} 90100.001p 0 95000.001p 0 95100.001p {vdd} 100000.001p {vdd}
+ 100100.001p 0 125000.001p 0 125100.001p {vdd} 130000.001p {vdd} 130100.001p 0 135000.001p 0
+ 135100.001p {vdd} 160000.001p {vdd} 160100.001p 0 165000.001p 0 165100.001p {vdd} 170000.001p {vdd}
+ 170100.001p 0 175000.001p 0 175100.001p {vdd} 205000.001p {vdd} 205100.001p 0 210000.001p 0
+ 210100.001p {vdd} 215000.001p {vdd} 215100.001p 0 220000.001p 0 220100.001p {vdd} 240000.001p {vdd}
+ 240100.001p 0 260000.001p 0 260100.001p {vdd} 265000.001p {vdd} 265100.001p 0 270000.001p 0
+ 270100.001p {vdd} 275000.001p {vdd} 275100.001p 0 285000.001p 0 285100.001p {vdd} 290000.001p {vdd}
+ 290100.001p 0 295000.001p 0 295100.001p {vdd} 320000.001p {vdd} 320100.001p 0)
xdrive1_b source_b middle_b vbench 0 ember_inv_1
xdrive2_b middle_b b vdut 0 ember_inv_1
xrefer1_b source_b refmiddle_b vbench 0 ember_inv_1
xrefer2_b refmiddle_b ref_b vbench 0 ember_inv_1
xrefload_b ref_b refload_b vbench 0 ember_inv_1

* CI: driver and reference driver
vsource_ci source_ci 0 pwl(0p 0 10000.002p 0 10100.002p {vdd} 15000.002p {vdd} 15100.002p 0 30000.002p 0
+ 30100.002p {vdd} 35000.002p {vdd} 35100.002p 0 50000.002p 0 50100.002p {vdd} 55000.002p {vdd}
+ 55100.002p 0 70000.002p 0 70100.002p {vdd} 85000.002p {vdd} 85100.002p 0 90000.002p 0
+ 90100.002p {vdd} 105000.002p {vdd} 105100.002p 0 110000.002p 0 110100.002p {vdd} 125000.002p {vdd}
+ 125100.002p 0 130000.002p 0 130100.002p {vdd} 140000.002p {vdd} 140100.002p 0 150000.002p 0
+ 150100.002p {vdd} 155000.002p {vdd} 155100.002p 0 170000.002p 0 170100.002p {vdd} 175000.002p {vdd}
+ 175100.002p 0 190000.002p 0 190100.002p {vdd} 205000.002p {vdd} 205100.002p 0 210000.002p 0
+ 210100.002p {vdd} 225000.002p {vdd} 225100.002p 0 230000.002p 0 230100.002p {vdd} 240000.002p {vdd}
+ 240100.002p 0 250000.002p 0 250100.002p {vdd} 255000.002p {vdd} 255100.002p 0 270000.002p 0
+ 270100.002p {vdd} 285000.002p {vdd} 285100.002p 0 290000.002p 0 290100.002p {vdd} 300000.002p {vdd}
+ 300100.002p 0 310000.002p 0 310100.002p {vdd} 320000.002p {vdd} 320100.002p 0)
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
set numdgt=12
save v(ref_a) v(ref_b) v(ref_ci) v(s) v(co) v(xdut.h) v(xdut.hb) i(vdut)
tran 20p 325n 0 20p
wrdata wave.txt v(ref_a) v(ref_b) v(ref_ci) v(s) v(co) v(xdut.h) v(xdut.hb) i(vdut)
echo "pattern done"
.endc
.end
