* lvf_inv: lvt inverter schematic for LVS (tests/test_extract_lvs.py).
* W is the total width of all fingers; netgen merges the fingers and ignores nf.
.subckt lvf_inv A Y VDD VSS
XMN Y A VSS VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=0.35 nf=2
XMP Y A VDD VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=0.35 nf=2
.ends
