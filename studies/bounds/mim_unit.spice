* One MIM unit as the decap cell draws it, top plate TOP on met4 and bottom plate BOT on met3
.subckt mim_unit TOP BOT
X1 TOP BOT sky130_fd_pr__cap_mim_m3_1 w=30 l=30
.ends mim_unit
