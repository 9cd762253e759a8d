* lvf ngspice case: a sliver transistor (W 0.05 um) that no model bin covers
.lib @MODEL_LIB@ tt
V1 d 0 1.2
XM1 d d 0 0 sky130_fd_pr__nfet_01v8_lvt W=0.05 L=0.35
.control
op
.endc
.end
