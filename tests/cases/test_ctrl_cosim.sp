* Test controller in co-simulation: serial words through the sky130 pin buffers

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include $ROOT/circuit/test_ctrl.spice

.param vdd=1.8

* Supply
Vdd vdd 0 {vdd}

* Tester, 100 MHz, sen and sdi launched on the falling clock edge
Vclk clk_src 0 PULSE(0 {vdd} 5n 100p 100p 4.9n 10n)
Vrst rst_n_src 0 PWL(0 0 22n 0 22.1n {vdd})

* Words 101_0_00_01 (test-LO I), 011_0_00_10 (wrong key), 101_0_10_10 (test-LO Q, vg_lna)
Vsen sen_src 0 PWL(0 0 30n 0 30.1n {vdd} 110n {vdd} 110.1n 0 140n 0
+ 140.1n {vdd} 220n {vdd} 220.1n 0 250n 0 250.1n {vdd} 330n {vdd}
+ 330.1n 0)
Vsdi sdi_src 0 PWL(0 0 30n 0 30.1n {vdd} 40n {vdd} 40.1n 0 50n 0
+ 50.1n {vdd} 60n {vdd} 60.1n 0 100n 0 100.1n {vdd} 110n {vdd}
+ 110.1n 0 150n 0 150.1n {vdd} 170n {vdd} 170.1n 0 200n 0
+ 200.1n {vdd} 210n {vdd} 210.1n 0 250n 0 250.1n {vdd} 260n {vdd}
+ 260.1n 0 270n 0 270.1n {vdd} 280n {vdd} 280.1n 0 290n 0
+ 290.1n {vdd} 300n {vdd} 300.1n 0 310n 0 310.1n {vdd} 320n {vdd}
+ 320.1n 0)

Rclk clk_src clk 50
Rrst rst_n_src rst_n 50
Rsen sen_src sen 50
Rsdi sdi_src sdi 50

* Controller with switch-gate loads
Xctrl clk rst_n sen sdi mission test_i test_q mon_x mon_g mon_t pd word_error vdd 0 test_ctrl
Cmission mission 0 50f
Ctest_i test_i 0 50f
Ctest_q test_q 0 50f
Cmon_x mon_x 0 50f
Cmon_g mon_g 0 50f
Cmon_t mon_t 0 50f
Cpd pd 0 50f
Cword_error word_error 0 50f

.tran 100p 400n

.control
set num_threads=1
run

* Levels after reset, after each word
meas tran supply find v(vdd) at=390n
meas tran reset_mission find v(mission) at=105n
meas tran reset_test_i find v(test_i) at=105n
meas tran reset_pd find v(pd) at=105n
meas tran first_test_i find v(test_i) at=130n
meas tran first_mission find v(mission) at=130n
meas tran first_error find v(word_error) at=130n
meas tran second_error find v(word_error) at=240n
meas tran second_test_i find v(test_i) at=240n
meas tran second_test_q find v(test_q) at=240n
meas tran third_test_q find v(test_q) at=390n
meas tran third_test_i find v(test_i) at=390n
meas tran third_mon_g find v(mon_g) at=390n
meas tran third_error find v(word_error) at=390n

* Rail-to-rail within 50 mV
let high = supply - 0.05
let low = 0.05
let passed = 0
let failed = 0

if reset_mission > high and reset_test_i < low and reset_pd < low
  echo "pass: reset gives mission mode, powered up"
  let passed = passed + 1
else
  echo "FAIL: reset gives mission mode, powered up"
  let failed = failed + 1
end
if first_test_i > high and first_mission < low and first_error < low
  echo "pass: test_i high after the first word"
  let passed = passed + 1
else
  echo "FAIL: test_i high after the first word"
  let failed = failed + 1
end
if second_error > high and second_test_i > high and second_test_q < low
  echo "pass: word_error high after the wrong key, test_i kept"
  let passed = passed + 1
else
  echo "FAIL: word_error high after the wrong key, test_i kept"
  let failed = failed + 1
end
if third_test_q > high and third_test_i < low and third_mon_g > high and third_error < low
  echo "pass: good word clears word_error and selects test_q, mon_g"
  let passed = passed + 1
else
  echo "FAIL: good word clears word_error and selects test_q, mon_g"
  let failed = failed + 1
end

echo "test_ctrl_cosim: $&passed passed, $&failed failed"
.endc

.end
