Output swing of FAH_X1 and FAHN_X1 over the eight input states
* ------------------------------------------------------------------------------
* swing.sp    Output margin of the hybrid adders to their rails
* ------------------------------------------------------------------------------

* A gate cut off from its net keeps a DC path to ground through rshunt, so the
* run still converges and the output margin falls instead.
.option rshunt=1e12

* Gear integration, since trapezoidal steps of 500 ps left settled outputs up
* to 2 mV off. These stay within 0.002% of VDD of a run at 50 ps.
.option method=gear

.param ramp=50p

* ------------------------------------------------------------------------------
* Stimulus
* ------------------------------------------------------------------------------

* Each state is held for 20 ns. The pins step through a Gray sequence, so
* every degraded XNOR state is entered from one in which that node was low:
*   state          0   1   2   3   4   5   6   7
*   A B CI        000 010 110 100 101 111 011 001   (FAH_X1)
*   A_N B_N CI_N  000 010 110 100 101 111 011 001   (FAHN_X1)
* Each pin is driven by an INV_X1, so its source carries the inverse.
Vpwr vpwr 0 {vdd}
Vgnd vgnd 0 0

Vpin1 pin1_n 0 PWL(0 {vdd} 40n {vdd} '40n+ramp' 0 120n 0 '120n+ramp' {vdd})
Vpin2 pin2_n 0 PWL(0 {vdd} 20n {vdd} '20n+ramp' 0 60n 0 '60n+ramp' {vdd}
+                  100n {vdd} '100n+ramp' 0 140n 0 '140n+ramp' {vdd})
Vpin3 pin3_n 0 PWL(0 {vdd} 80n {vdd} '80n+ramp' 0)

* ------------------------------------------------------------------------------
* Adders under test
* ------------------------------------------------------------------------------

* Loads as in a ripple chain: S into the A input of a like adder with B high,
* and the carry into the carry input of the next bit's adder in propagate.
Xdrive_fah_a  pin1_n a_fah  vpwr vgnd INV_X1
Xdrive_fah_b  pin2_n b_fah  vpwr vgnd INV_X1
Xdrive_fah_ci pin3_n ci_fah vpwr vgnd INV_X1
Xfah a_fah b_fah ci_fah carry_fah s_fah vpwr vgnd FAH_X1
Xload_fah_s   s_fah vpwr vgnd load_fah_s_co load_fah_s_s vpwr vgnd FAH_X1
Xload_fah_co  vpwr vgnd carry_fah load_fah_co_co load_fah_co_s vpwr vgnd FAHN_X1

Xdrive_fahn_a  pin1_n a_fahn  vpwr vgnd INV_X1
Xdrive_fahn_b  pin2_n b_fahn  vpwr vgnd INV_X1
Xdrive_fahn_ci pin3_n ci_fahn vpwr vgnd INV_X1
Xfahn a_fahn b_fahn ci_fahn carry_fahn s_fahn vpwr vgnd FAHN_X1
Xload_fahn_s  s_fahn vpwr vgnd load_fahn_s_co load_fahn_s_s vpwr vgnd FAHN_X1
Xload_fahn_co vpwr vgnd carry_fahn load_fahn_co_co load_fahn_co_s vpwr vgnd FAH_X1

* ------------------------------------------------------------------------------
* Margins
* ------------------------------------------------------------------------------

.control
set num_threads=1
tran 10p 160n 0 500p

* correct level of each output in states 0 to 7
compose expect_s_fah      values 0 1 0 1 0 1 0 1
compose expect_carry_fah  values 1 1 0 1 0 0 0 1
compose expect_s_fahn     values 1 0 1 0 1 0 1 0
compose expect_carry_fahn values 1 1 0 1 0 0 0 1

* Every level is read at the end of its state, as the next edge starts.
let supply = v(vpwr)[0]
foreach cell fah fahn
  let least = 1e9
  foreach output s carry
    let k = 0
    repeat 8
      let t = (k + 1)*20e-9
      unlet level
      meas tran level find v({$output}_{$cell}) at=$&t
      echo {$cell}_{$output}_$&k = $&level
      let expect = expect_{$output}_{$cell}[$&k]
      let margin = expect*level/supply + (1 - expect)*(1 - level/supply)
      if margin < least
        let least = margin
      end
      let k = k + 1
    end
  end
  let percent = 100*least
  echo {$cell}_margin_pct = $&percent
end
.endc
.end
