fadb_module1: module1 of ember_fadb_core, 16 transitions, tt
* Written by `python -m ember.sizing --write benches` from ember/cells/fadb_core.py; do not edit.
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.temp 25

* schematics at the widths of the cell sources
.subckt ember_inv_1 A Y VDD VSS
XMN0 Y A VSS VSS sg13_lv_nmos w=0.80u l=0.13u
XMP0 Y A VDD VDD sg13_lv_pmos w=1.20u l=0.13u
.ends
.subckt fadb_module1 A B H HB VDD VSS
XMD1 H A n1 VSS sg13_lv_nmos w=0.41u l=0.13u
XMD2 n1 B VSS VSS sg13_lv_nmos w=0.31u l=0.13u
XMD3 H A B VDD sg13_lv_pmos w=0.31u l=0.13u
XMD4 H B A VDD sg13_lv_pmos w=0.51u l=0.13u
XMD5 HB A B VSS sg13_lv_nmos w=0.31u l=0.13u
XMD6 HB B A VSS sg13_lv_nmos w=0.41u l=0.13u
XMD7 p1 A VDD VDD sg13_lv_pmos w=0.41u l=0.13u
XMD8 HB B p1 VDD sg13_lv_pmos w=0.41u l=0.13u
CW_H H VSS 0.3f
CW_HB HB VSS 0.3f
CW_n1 n1 VSS 0.3f
CW_p1 p1 VSS 0.3f
.ends

* vdut feeds the cell and the last inverter of each driver; the power is taken from it
vdut vdut 0 1.2
vbench vbench 0 1.2

* A: driver and reference driver
vsource_a source_a 0 pwl(0n 0 8n 0 8.1n 1.2 10n 1.2 10.1n 0 12n 0
+ 12.1n 1.2 14n 1.2 14.1n 0 18n 0 18.1n 1.2 20n 1.2
+ 20.1n 0 22n 0 22.1n 1.2 32n 1.2 32.1n 0)
xdrive1_a source_a middle_a vbench 0 ember_inv_1
xdrive2_a middle_a a vdut 0 ember_inv_1
xrefer1_a source_a refmiddle_a vbench 0 ember_inv_1
xrefer2_a refmiddle_a ref_a vbench 0 ember_inv_1
xrefload_a ref_a refload_a vbench 0 ember_inv_1

* B: driver and reference driver
vsource_b source_b 0 pwl(0n 0 4n 0 4.1n 1.2 6n 1.2 6.1n 0 12n 0
+ 12.1n 1.2 18n 1.2 18.1n 0 20n 0 20.1n 1.2 24n 1.2
+ 24.1n 0 28n 0 28.1n 1.2 32n 1.2 32.1n 0)
xdrive1_b source_b middle_b vbench 0 ember_inv_1
xdrive2_b middle_b b vdut 0 ember_inv_1
xrefer1_b source_b refmiddle_b vbench 0 ember_inv_1
xrefer2_b refmiddle_b ref_b vbench 0 ember_inv_1
xrefload_b ref_b refload_b vbench 0 ember_inv_1

* device under test and its loads
xdut a b h hb vdut 0 fadb_module1
xload_h1 vbench h vbench vbench sg13_lv_pmos w=0.31u l=0.13u
xload_h2 0 h 0 0 sg13_lv_nmos w=0.31u l=0.13u
xload_h3 vbench h vbench vbench sg13_lv_pmos w=0.31u l=0.13u
xload_h_off vbench vbench h vbench sg13_lv_pmos w=0.31u l=0.13u
xload_hb1 0 hb 0 0 sg13_lv_nmos w=0.31u l=0.13u
xload_hb2 vbench hb vbench vbench sg13_lv_pmos w=0.31u l=0.13u
xload_hb3 0 hb 0 0 sg13_lv_nmos w=0.31u l=0.13u
xload_hb_off 0 0 hb 0 sg13_lv_nmos w=0.31u l=0.13u

.control
tran 5p 34n 0 5p
wrdata wave.txt v(ref_a) v(ref_b) v(h) v(hb) i(vdut)
echo "pattern done"
.endc
.end
