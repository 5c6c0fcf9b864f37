fadb_module3: module3 of ember_fadb_core, 64 transitions, tt
* Written by `python -m ember.sizing --write benches` from ember/cells/fadb_core.py; do not edit.
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.temp 25

* schematics at the widths of the cell sources
.subckt ember_inv_1 A Y VDD VSS
XMN0 Y A VSS VSS sg13_lv_nmos w=0.80u l=0.13u
XMP0 Y A VDD VDD sg13_lv_pmos w=1.20u l=0.13u
.ends
.subckt fadb_module3 H HB A CI COI VDD VSS
XMM1 COI H CI VSS sg13_lv_nmos w=0.31u l=0.13u
XMM2 COI HB CI VDD sg13_lv_pmos w=0.31u l=0.13u
XMM3 COI HB A VSS sg13_lv_nmos w=0.31u l=0.13u
XMM4 COI H A VDD sg13_lv_pmos w=0.31u l=0.13u
CW_COI COI VSS 0.3f
CW_H H VSS 0.3f
CW_HB HB VSS 0.3f
.ends

* vdut feeds the cell and the last inverter of each driver; the power is taken from it
vdut vdut 0 1.2
vbench vbench 0 1.2

* H: driver and reference driver
vsource_h source_h 0 pwl(0n 0 16n 0 16.1n 1.2 18n 1.2 18.1n 0 20n 0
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
xdrive1_h source_h middle_h vbench 0 ember_inv_1
xdrive2_h middle_h h vdut 0 ember_inv_1
xrefer1_h source_h refmiddle_h vbench 0 ember_inv_1
xrefer2_h refmiddle_h ref_h vbench 0 ember_inv_1
xrefload_h ref_h refload_h vbench 0 ember_inv_1

* HB: driver and reference driver
vsource_hb source_hb 0 pwl(0n 1.2 16n 1.2 16.1n 0 18n 0 18.1n 1.2 20n 1.2
+ 20.1n 0 22n 0 22.1n 1.2 24n 1.2 24.1n 0 26n 0
+ 26.1n 1.2 28n 1.2 28.1n 0 30n 0 30.1n 1.2 42n 1.2
+ 42.1n 0 44n 0 44.1n 1.2 46n 1.2 46.1n 0 48n 0
+ 48.1n 1.2 50n 1.2 50.1n 0 52n 0 52.1n 1.2 54n 1.2
+ 54.1n 0 56n 0 56.1n 1.2 64n 1.2 64.1n 0 66n 0
+ 66.1n 1.2 68n 1.2 68.1n 0 70n 0 70.1n 1.2 72n 1.2
+ 72.1n 0 74n 0 74.1n 1.2 76n 1.2 76.1n 0 78n 0
+ 78.1n 1.2 82n 1.2 82.1n 0 84n 0 84.1n 1.2 86n 1.2
+ 86.1n 0 88n 0 88.1n 1.2 90n 1.2 90.1n 0 92n 0
+ 92.1n 1.2 94n 1.2 94.1n 0 128n 0 128.1n 1.2)
xdrive1_hb source_hb middle_hb vbench 0 ember_inv_1
xdrive2_hb middle_hb hb vdut 0 ember_inv_1
xrefer1_hb source_hb refmiddle_hb vbench 0 ember_inv_1
xrefer2_hb refmiddle_hb ref_hb vbench 0 ember_inv_1
xrefload_hb ref_hb refload_hb vbench 0 ember_inv_1

* A: driver and reference driver
vsource_a source_a 0 pwl(0n 0 8n 0 8.1n 1.2 10n 1.2 10.1n 0 12n 0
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
xdrive1_a source_a middle_a vbench 0 ember_inv_1
xdrive2_a middle_a a vdut 0 ember_inv_1
xrefer1_a source_a refmiddle_a vbench 0 ember_inv_1
xrefer2_a refmiddle_a ref_a vbench 0 ember_inv_1
xrefload_a ref_a refload_a vbench 0 ember_inv_1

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
xdut h hb a ci coi vdut 0 fadb_module3
xload_coi1 0 coi 0 0 sg13_lv_nmos w=0.31u l=0.13u
xload_coi2 vbench coi vbench vbench sg13_lv_pmos w=0.31u l=0.13u
xload_coi3 0 coi 0 0 sg13_lv_nmos w=0.31u l=0.13u
xload_coi_off 0 0 coi 0 sg13_lv_nmos w=0.31u l=0.13u

.control
tran 5p 130n 0 5p
wrdata wave.txt v(ref_h) v(ref_hb) v(ref_a) v(ref_ci) v(coi) i(vdut)
echo "pattern done"
.endc
.end
