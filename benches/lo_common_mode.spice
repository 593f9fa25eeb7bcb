* LO common mode for the switch replicas (vsw), as the LO mux's filter and
* divider make it from the bench's static LO level on node lo
xrvsw lo vcm 0 sky130_fd_pr__res_high_po_0p35 l=9.5
xcvsw vcm 0 sky130_fd_pr__cap_mim_m3_1 w=32 l=32
xrvsa vcm vsw 0 sky130_fd_pr__res_high_po_0p35 l=91
xrvsb vsw 0 0 sky130_fd_pr__res_high_po_0p35 l=1729
xcvsw2 vsw 0 sky130_fd_pr__cap_mim_m3_1 w=22 l=22
