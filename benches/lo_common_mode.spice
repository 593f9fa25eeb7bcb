* LO common mode for the switch replicas (vsw), as the LO mux's filter makes it
* from the bench's static LO level on node lo
xrvsw lo vsw 0 sky130_fd_pr__res_high_po_0p35 l=10.5
xcvsw vsw 0 sky130_fd_pr__cap_mim_m3_1 w=32 l=32
