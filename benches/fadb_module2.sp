fadb_module2: module2 of ember_fadb_core, 16 transitions, tt
* Written by `python -m ember.sizing --write benches` from ember/cells/fadb_core.py; do not edit.
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.temp 25

* schematics at the widths of the cell sources
.subckt ember_inv_1 A Y VDD VSS
XMN0 Y A VSS VSS sg13_lv_nmos w=0.80u l=0.13u
XMP0 Y A VDD VDD sg13_lv_pmos w=1.20u l=0.13u
.ends
.subckt fadb_module2 H HB CI SI VDD VSS
XMB1 SI HB CI VSS sg13_lv_nmos w=0.31u l=0.13u
XMB2 SI H CI VDD sg13_lv_pmos w=0.41u l=0.13u
XMB3 SI CI H VDD sg13_lv_pmos w=0.31u l=0.13u
XMB4 SI CI HB VSS sg13_lv_nmos w=0.31u l=0.13u
CW_H H VSS 0.3f
CW_HB HB VSS 0.3f
CW_SI SI VSS 0.3f
.ends

* vdut feeds the cell and the last inverter of each driver; the power is taken from it
vdut vdut 0 1.2
vbench vbench 0 1.2

* H: driver and reference driver
vsource_h source_h 0 pwl(0n 0 8n 0 8.1n 1.2 10n 1.2 10.1n 0 12n 0
+ 12.1n 1.2 14n 1.2 14.1n 0 18n 0 18.1n 1.2 20n 1.2
+ 20.1n 0 22n 0 22.1n 1.2 32n 1.2 32.1n 0)
xdrive1_h source_h middle_h vbench 0 ember_inv_1
xdrive2_h middle_h h vdut 0 ember_inv_1
xrefer1_h source_h refmiddle_h vbench 0 ember_inv_1
xrefer2_h refmiddle_h ref_h vbench 0 ember_inv_1
xrefload_h ref_h refload_h vbench 0 ember_inv_1

* HB: driver and reference driver
vsource_hb source_hb 0 pwl(0n 1.2 8n 1.2 8.1n 0 10n 0 10.1n 1.2 12n 1.2
+ 12.1n 0 14n 0 14.1n 1.2 18n 1.2 18.1n 0 20n 0
+ 20.1n 1.2 22n 1.2 22.1n 0 32n 0 32.1n 1.2)
xdrive1_hb source_hb middle_hb vbench 0 ember_inv_1
xdrive2_hb middle_hb hb vdut 0 ember_inv_1
xrefer1_hb source_hb refmiddle_hb vbench 0 ember_inv_1
xrefer2_hb refmiddle_hb ref_hb vbench 0 ember_inv_1
xrefload_hb ref_hb refload_hb vbench 0 ember_inv_1

* CI: driver and reference driver
vsource_ci source_ci 0 pwl(0n 0 4n 0 4.1n 1.2 6n 1.2 6.1n 0 12n 0
+ 12.1n 1.2 18n 1.2 18.1n 0 20n 0 20.1n 1.2 24n 1.2
+ 24.1n 0 28n 0 28.1n 1.2 32n 1.2 32.1n 0)
xdrive1_ci source_ci middle_ci vbench 0 ember_inv_1
xdrive2_ci middle_ci ci vdut 0 ember_inv_1
xrefer1_ci source_ci refmiddle_ci vbench 0 ember_inv_1
xrefer2_ci refmiddle_ci ref_ci vbench 0 ember_inv_1
xrefload_ci ref_ci refload_ci vbench 0 ember_inv_1

* device under test and its loads
xdut h hb ci si vdut 0 fadb_module2
xload_si1 0 si 0 0 sg13_lv_nmos w=0.31u l=0.13u
xload_si2 vbench si vbench vbench sg13_lv_pmos w=0.31u l=0.13u
xload_si3 0 si 0 0 sg13_lv_nmos w=0.31u l=0.13u
xload_si_off 0 0 si 0 sg13_lv_nmos w=0.31u l=0.13u

.control
tran 5p 34n 0 5p
wrdata wave.txt v(ref_h) v(ref_hb) v(ref_ci) v(si) i(vdut)
echo "pattern done"
.endc
.end
