fadb_cell: ember_fadb_1, core and restoring stage, 64 transitions, tt
* Written by `python -m ember.sizing --write benches` from ember/cells/fadb_core.py and ember/cells/fadb.py; do not edit.
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.temp 25

* schematics at the widths of the cell sources
.subckt ember_inv_1 A Y VDD VSS
XMN0 Y A VSS VSS sg13_lv_nmos w=0.80u l=0.13u
XMP0 Y A VDD VDD sg13_lv_pmos w=1.20u l=0.13u
.ends
.subckt ember_fadb_core A B CI H HB SI COI VDD VSS
XMD1 H A n1 VSS sg13_lv_nmos w=0.41u l=0.13u
XMD2 n1 B VSS VSS sg13_lv_nmos w=0.31u l=0.13u
XMD3 H A B VDD sg13_lv_pmos w=0.31u l=0.13u
XMD4 H B A VDD sg13_lv_pmos w=0.51u l=0.13u
XMD5 HB A B VSS sg13_lv_nmos w=0.31u l=0.13u
XMD6 HB B A VSS sg13_lv_nmos w=0.41u l=0.13u
XMD7 p1 A VDD VDD sg13_lv_pmos w=0.41u l=0.13u
XMD8 HB B p1 VDD sg13_lv_pmos w=0.41u l=0.13u
XMB1 SI HB CI VSS sg13_lv_nmos w=0.31u l=0.13u
XMB2 SI H CI VDD sg13_lv_pmos w=0.41u l=0.13u
XMB3 SI CI H VDD sg13_lv_pmos w=0.31u l=0.13u
XMB4 SI CI HB VSS sg13_lv_nmos w=0.31u l=0.13u
XMM1 COI H CI VSS sg13_lv_nmos w=0.31u l=0.13u
XMM2 COI HB CI VDD sg13_lv_pmos w=0.31u l=0.13u
XMM3 COI HB A VSS sg13_lv_nmos w=0.31u l=0.13u
XMM4 COI H A VDD sg13_lv_pmos w=0.31u l=0.13u
CW_COI COI VSS 0.3f
CW_H H VSS 0.3f
CW_HB HB VSS 0.3f
CW_SI SI VSS 0.3f
CW_n1 n1 VSS 0.3f
CW_p1 p1 VSS 0.3f
.ends
.subckt ember_fadb_1 A B CI S CO VDD VSS
XMS1 SB SI VSS VSS sg13_lv_nmos w=0.50u l=0.13u
XMS2 SB SI VDD VDD sg13_lv_pmos w=0.50u l=0.13u
XMS3 S SB VSS VSS sg13_lv_nmos w=0.70u l=0.13u
XMS4 S SB VDD VDD sg13_lv_pmos w=0.90u l=0.13u
XMS5 COB COI VSS VSS sg13_lv_nmos w=0.51u l=0.13u
XMS6 COB COI VDD VDD sg13_lv_pmos w=0.31u l=0.13u
XMS7 CO COB VSS VSS sg13_lv_nmos w=0.70u l=0.13u
XMS8 CO COB VDD VDD sg13_lv_pmos w=0.90u l=0.13u
XCORE A B CI H HB SI COI VDD VSS ember_fadb_core
CW_COB COB VSS 0.3f
CW_SB SB VSS 0.3f
.ends

* vdut feeds the cell and the last inverter of each driver; the power is taken from it
vdut vdut 0 1.2
vbench vbench 0 1.2

* A: driver and reference driver
vsource_a source_a 0 pwl(0n 0 16n 0 16.1n 1.2 18n 1.2 18.1n 0 20n 0
+ 20.1n 1.2 22n 1.2 22.1n 0 24n 0 24.1n 1.2 26n 1.2
+ 26.1n 0 28n 0 28.1n 1.2 30n 1.2 30.1n 0 42n 0
+ 42.1n 1.2 44n 1.2 44.1n 0 46n 0 46.1n 1.2 48n 1.2
+ 48.1n 0 50n 0 50.1n 1.2 52n 1.2 52.1n 0 54n 0
+ 54.1n 1.2 56n 1.2 56.1n 0 64n 0 64.1n 1.2 66n 1.2
+ 66.1n 0 68n 0 68.1n 1.2 70n 1.2 70.1n 0 72n 0
+ 72.1n 1.2 74n 1.2 74.1n 0 76n 0 76.1n 1.2 78n 1.2
+ 78.1n 0 82n 0 82.1n 1.2 84n 1.2 84.1n 0 86n 0
+ 86.1n 1.2 88n 1.2 88.1n 0 90n 0 90.1n 1.2 92n 1.2
+ 92.1n 0 94n 0 94.1n 1.2 128n 1.2 128.1n 0)
xdrive1_a source_a middle_a vbench 0 ember_inv_1
xdrive2_a middle_a a vdut 0 ember_inv_1
xrefer1_a source_a refmiddle_a vbench 0 ember_inv_1
xrefer2_a refmiddle_a ref_a vbench 0 ember_inv_1
xrefload_a ref_a refload_a vbench 0 ember_inv_1

* B: driver and reference driver
vsource_b source_b 0 pwl(0n 0 8n 0 8.1n 1.2 10n 1.2 10.1n 0 12n 0
+ 12.1n 1.2 14n 1.2 14.1n 0 24n 0 24.1n 1.2 26n 1.2
+ 26.1n 0 28n 0 28.1n 1.2 30n 1.2 30.1n 0 34n 0
+ 34.1n 1.2 36n 1.2 36.1n 0 38n 0 38.1n 1.2 40n 1.2
+ 40.1n 0 50n 0 50.1n 1.2 52n 1.2 52.1n 0 54n 0
+ 54.1n 1.2 64n 1.2 64.1n 0 66n 0 66.1n 1.2 68n 1.2
+ 68.1n 0 70n 0 70.1n 1.2 82n 1.2 82.1n 0 84n 0
+ 84.1n 1.2 86n 1.2 86.1n 0 88n 0 88.1n 1.2 96n 1.2
+ 96.1n 0 104n 0 104.1n 1.2 106n 1.2 106.1n 0 108n 0
+ 108.1n 1.2 110n 1.2 110.1n 0 114n 0 114.1n 1.2 116n 1.2
+ 116.1n 0 118n 0 118.1n 1.2 128n 1.2 128.1n 0)
xdrive1_b source_b middle_b vbench 0 ember_inv_1
xdrive2_b middle_b b vdut 0 ember_inv_1
xrefer1_b source_b refmiddle_b vbench 0 ember_inv_1
xrefer2_b refmiddle_b ref_b vbench 0 ember_inv_1
xrefload_b ref_b refload_b vbench 0 ember_inv_1

* CI: driver and reference driver
vsource_ci source_ci 0 pwl(0n 0 4n 0 4.1n 1.2 6n 1.2 6.1n 0 12n 0
+ 12.1n 1.2 14n 1.2 14.1n 0 20n 0 20.1n 1.2 22n 1.2
+ 22.1n 0 28n 0 28.1n 1.2 34n 1.2 34.1n 0 36n 0
+ 36.1n 1.2 42n 1.2 42.1n 0 44n 0 44.1n 1.2 50n 1.2
+ 50.1n 0 52n 0 52.1n 1.2 56n 1.2 56.1n 0 60n 0
+ 60.1n 1.2 62n 1.2 62.1n 0 68n 0 68.1n 1.2 70n 1.2
+ 70.1n 0 76n 0 76.1n 1.2 82n 1.2 82.1n 0 84n 0
+ 84.1n 1.2 90n 1.2 90.1n 0 92n 0 92.1n 1.2 96n 1.2
+ 96.1n 0 100n 0 100.1n 1.2 102n 1.2 102.1n 0 108n 0
+ 108.1n 1.2 114n 1.2 114.1n 0 116n 0 116.1n 1.2 120n 1.2
+ 120.1n 0 124n 0 124.1n 1.2 128n 1.2 128.1n 0)
xdrive1_ci source_ci middle_ci vbench 0 ember_inv_1
xdrive2_ci middle_ci ci vdut 0 ember_inv_1
xrefer1_ci source_ci refmiddle_ci vbench 0 ember_inv_1
xrefer2_ci refmiddle_ci ref_ci vbench 0 ember_inv_1
xrefload_ci ref_ci refload_ci vbench 0 ember_inv_1

* device under test and its loads
xdut a b ci s co vdut 0 ember_fadb_1
cwire_s s 0 2f
xload_s1 vbench s vbench vbench sg13_lv_pmos w=1.00u l=0.13u
xload_s2 0 s 0 0 sg13_lv_nmos w=0.82u l=0.13u
cwire_co co 0 2f
xload_co1 vbench co vbench vbench sg13_lv_pmos w=1.00u l=0.13u
xload_co2 0 co 0 0 sg13_lv_nmos w=0.82u l=0.13u

.control
tran 5p 130n 0 5p
wrdata wave.txt v(ref_a) v(ref_b) v(ref_ci) v(s) v(co) v(xdut.cob) v(xdut.coi) v(xdut.h) v(xdut.hb) v(xdut.sb) v(xdut.si) i(vdut)
echo "pattern done"
.endc
.end
