v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -1080 -340 0 0 {name=p1 lab=rf_in}
C {ipin.sym} -1080 -300 0 0 {name=p2 lab=lo_ip}
C {ipin.sym} -1080 -260 0 0 {name=p3 lab=lo_in}
C {ipin.sym} -1080 -220 0 0 {name=p4 lab=lo_qp}
C {ipin.sym} -1080 -180 0 0 {name=p5 lab=lo_qn}
C {ipin.sym} -1080 -140 0 0 {name=p6 lab=ibias}
C {ipin.sym} -1080 -100 0 0 {name=p7 lab=clk}
C {ipin.sym} -1080 -60 0 0 {name=p8 lab=rst_n}
C {ipin.sym} -1080 -20 0 0 {name=p9 lab=sen}
C {ipin.sym} -1080 20 0 0 {name=p10 lab=sdi}
C {opin.sym} 700 -340 0 0 {name=p11 lab=out_ip}
C {opin.sym} 700 -300 0 0 {name=p12 lab=out_in}
C {opin.sym} 700 -260 0 0 {name=p13 lab=out_qp}
C {opin.sym} 700 -220 0 0 {name=p14 lab=out_qn}
C {opin.sym} 700 -180 0 0 {name=p15 lab=mon}
C {iopin.sym} 700 -140 0 0 {name=p16 lab=vdd}
C {iopin.sym} 700 -100 0 0 {name=p17 lab=vss}
C {inductor_q10.sym} -300 60 0 0 {name=xls}
C {core.sym} 0 0 0 0 {name=xcore}
C {lo_mux.sym} -420 400 0 0 {name=xlomux}
C {bb_amp.sym} 440 -100 0 0 {name=xbbi}
C {bb_amp.sym} 440 140 0 0 {name=xbbq}
C {bias.sym} 0 -340 0 0 {name=xbias}
C {test_ctrl.sym} -880 400 0 0 {name=xctrl}
C {lab_pin.sym} -300 20 0 1 {name=l1 lab=rf_in}
C {lab_pin.sym} -300 100 0 1 {name=l2 lab=vss}
C {lab_pin.sym} -100 -60 0 0 {name=l3 lab=rf_in}
C {lab_pin.sym} -100 -40 0 0 {name=l4 lab=vg_lna}
C {lab_pin.sym} -100 -20 0 0 {name=l5 lab=vg_p}
C {lab_pin.sym} -100 0 0 0 {name=l6 lab=g_ip}
C {lab_pin.sym} -100 20 0 0 {name=l7 lab=g_in}
C {lab_pin.sym} -100 40 0 0 {name=l8 lab=g_qp}
C {lab_pin.sym} -100 60 0 0 {name=l9 lab=g_qn}
C {lab_pin.sym} 100 -60 0 1 {name=l10 lab=x}
C {lab_pin.sym} 100 -40 0 1 {name=l11 lab=if_ip}
C {lab_pin.sym} 100 -20 0 1 {name=l12 lab=if_in}
C {lab_pin.sym} 100 0 0 1 {name=l13 lab=if_qp}
C {lab_pin.sym} 100 20 0 1 {name=l14 lab=if_qn}
C {lab_pin.sym} 0 -100 0 1 {name=l15 lab=vdd}
C {lab_pin.sym} 0 100 0 1 {name=l16 lab=vss}
C {lab_pin.sym} -520 330 0 0 {name=l17 lab=lo_ip}
C {lab_pin.sym} -520 350 0 0 {name=l18 lab=lo_in}
C {lab_pin.sym} -520 370 0 0 {name=l19 lab=lo_qp}
C {lab_pin.sym} -520 390 0 0 {name=l20 lab=lo_qn}
C {lab_pin.sym} -520 410 0 0 {name=l21 lab=mission}
C {lab_pin.sym} -520 430 0 0 {name=l22 lab=test_i}
C {lab_pin.sym} -520 450 0 0 {name=l23 lab=test_q}
C {lab_pin.sym} -520 470 0 0 {name=l24 lab=pd}
C {lab_pin.sym} -320 330 0 1 {name=l25 lab=g_ip}
C {lab_pin.sym} -320 350 0 1 {name=l26 lab=g_in}
C {lab_pin.sym} -320 370 0 1 {name=l27 lab=g_qp}
C {lab_pin.sym} -320 390 0 1 {name=l28 lab=g_qn}
C {lab_pin.sym} -420 290 0 1 {name=l29 lab=vdd}
C {lab_pin.sym} -420 510 0 1 {name=l30 lab=vss}
C {lab_pin.sym} 340 -120 0 0 {name=l31 lab=if_ip}
C {lab_pin.sym} 340 -100 0 0 {name=l32 lab=if_in}
C {lab_pin.sym} 340 -80 0 0 {name=l33 lab=vtail}
C {lab_pin.sym} 540 -120 0 1 {name=l34 lab=out_ip}
C {lab_pin.sym} 540 -100 0 1 {name=l35 lab=out_in}
C {lab_pin.sym} 440 -160 0 1 {name=l36 lab=vdd}
C {lab_pin.sym} 440 -40 0 1 {name=l37 lab=vss}
C {lab_pin.sym} 340 120 0 0 {name=l38 lab=if_qp}
C {lab_pin.sym} 340 140 0 0 {name=l39 lab=if_qn}
C {lab_pin.sym} 340 160 0 0 {name=l40 lab=vtail}
C {lab_pin.sym} 540 120 0 1 {name=l41 lab=out_qp}
C {lab_pin.sym} 540 140 0 1 {name=l42 lab=out_qn}
C {lab_pin.sym} 440 80 0 1 {name=l43 lab=vdd}
C {lab_pin.sym} 440 200 0 1 {name=l44 lab=vss}
C {lab_pin.sym} -100 -390 0 0 {name=l45 lab=ibias}
C {lab_pin.sym} -100 -370 0 0 {name=l46 lab=x}
C {lab_pin.sym} -100 -350 0 0 {name=l47 lab=mon_x}
C {lab_pin.sym} -100 -330 0 0 {name=l48 lab=mon_g}
C {lab_pin.sym} -100 -310 0 0 {name=l49 lab=mon_t}
C {lab_pin.sym} -100 -290 0 0 {name=l50 lab=pd}
C {lab_pin.sym} 100 -390 0 1 {name=l51 lab=vg_lna}
C {lab_pin.sym} 100 -370 0 1 {name=l52 lab=vg_p}
C {lab_pin.sym} 100 -350 0 1 {name=l53 lab=vtail}
C {lab_pin.sym} 100 -330 0 1 {name=l54 lab=mon}
C {lab_pin.sym} 0 -430 0 1 {name=l55 lab=vdd}
C {lab_pin.sym} 0 -250 0 1 {name=l56 lab=vss}
C {lab_pin.sym} -980 330 0 0 {name=l57 lab=clk}
C {lab_pin.sym} -980 350 0 0 {name=l58 lab=rst_n}
C {lab_pin.sym} -980 370 0 0 {name=l59 lab=sen}
C {lab_pin.sym} -980 390 0 0 {name=l60 lab=sdi}
C {lab_pin.sym} -780 330 0 1 {name=l61 lab=mission}
C {lab_pin.sym} -780 350 0 1 {name=l62 lab=test_i}
C {lab_pin.sym} -780 370 0 1 {name=l63 lab=test_q}
C {lab_pin.sym} -780 390 0 1 {name=l64 lab=mon_x}
C {lab_pin.sym} -780 410 0 1 {name=l65 lab=mon_g}
C {lab_pin.sym} -780 430 0 1 {name=l66 lab=mon_t}
C {lab_pin.sym} -780 450 0 1 {name=l67 lab=pd}
C {lab_pin.sym} -780 470 0 1 {name=l68 lab=word_error}
C {lab_pin.sym} -880 290 0 1 {name=l69 lab=vdd}
C {lab_pin.sym} -880 510 0 1 {name=l70 lab=vss}
C {lab_pin.sym} 100 40 0 1 {name=l92 lab=vsw}
C {lab_pin.sym} -320 410 0 1 {name=l94 lab=vsw}
C {lab_pin.sym} 100 -310 0 1 {name=l93 lab=vsw}
C {x_tank.sym} 200 200 0 0 {name=xtank}
C {lab_pin.sym} 200 160 0 1 {name=l90 lab=x}
C {lab_pin.sym} 200 240 0 1 {name=l91 lab=vss}
