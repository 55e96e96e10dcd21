gamsram sense bank toggle split by trim code
* ----------------------------------------------------------------------------
* trim_direction.sp    sense bank alone, toggle split by trim code
* ----------------------------------------------------------------------------

.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* ============================================================================
* Supply, equalize and sense enable
* ============================================================================
* Two reads a run. The first, at 1 ns, is forced to set the previous Q, and
* the second, at 7 ns, is the one judged.
VDD     vdd     0       {vdd}
VEQ     eq_in   0       PWL(0 0 1n 0 1.1n {vdd} 5n {vdd} 5.1n 0 7n 0 7.1n {vdd} 11n {vdd} 11.1n 0)
VSE     se_in   0       PWL(0 0 2.8n 0 2.9n {vdd} 5n {vdd} 5.1n 0 8.8n 0 8.9n {vdd} 11n {vdd} 11.1n 0)
XBEQ    eq_in   0 0 vdd vdd eqb sky130_fd_sc_hd__buf_2
XBSE    se_in   0 0 vdd vdd sae sky130_fd_sc_hd__buf_2
CSAE    sae     0       8f

* ============================================================================
* Inputs through the bitline impedance
* ============================================================================
* The control section rewrites both sources before each run.
VA      a_src   0       PWL(0 {vdd} 1n {vdd})
VB      b_src   0       PWL(0 {vdd} 1n {vdd})
RA1     a_src   bla     3k
CA1     bla     0       30f
RA2     bla     sa      1k
CA2     sa      0       3f
RB1     b_src   blb     3k
CB1     blb     0       30f
RB2     blb     sab     1k
CB2     sab     0       3f

* ============================================================================
* Bank and load
* ============================================================================
* All four amplifiers share the inputs and the code. Amplifier 0 is judged.
VM0     m0      0       0
VM1     m1      0       0
VM2     m2      0       0
VSG     sg      0       0
XBANK   sa sab sa sab sa sab sa sab sae eqb
+       m0 m1 m2 sg m0 m1 m2 sg m0 m1 m2 sg m0 m1 m2 sg
+       q q1 q2 q3 vdd 0 sense_bank
XL      q       0 0 vdd vdd ql sky130_fd_sc_hd__inv_2
CQ      q       0       5f

.control
set noaskquit
op
set supply = "$&v(vdd)"
setplot const
let vd = $supply
let half = vd / 2

* codes as sign, bit 0, bit 1, bit 2
compose codes values 0 0 0 0  0 1 0 0  0 0 1 0  0 0 0 1  0 1 1 1  1 1 0 0  1 0 1 0  1 0 0 1  1 1 1 1
let force = 0.25

let k = 0
while k lt 9
  let level = codes[4 * k] * vd
  alter vsg dc = $&level
  let level = codes[4 * k + 1] * vd
  alter vm0 dc = $&level
  let level = codes[4 * k + 2] * vd
  alter vm1 dc = $&level
  let level = codes[4 * k + 3] * vd
  alter vm2 dc = $&level

* ============================================================================
* Bisection on the split, after a read of 0 and after a read of 1
* ============================================================================
* A positive split lowers SAB, so SA > SAB reads 1.
  let previous = 0
  while previous lt 2
    let low = -0.08
    let high = 0.08
    let iteration = 0
    while iteration lt 13
      let split = (low + high) / 2
      let forced_a = vd - force * (previous eq 0)
      let forced_b = vd - force * (previous eq 1)
      let judged_a = vd + split * (split lt 0)
      let judged_b = vd - split * (split gt 0)
      compose wave_a values 0 $&vd 1.2e-9 $&vd 1.3e-9 $&forced_a 5.2e-9 $&forced_a 5.3e-9 $&vd 7.2e-9 $&vd 7.3e-9 $&judged_a 12e-9 $&judged_a
      compose wave_b values 0 $&vd 1.2e-9 $&vd 1.3e-9 $&forced_b 5.2e-9 $&forced_b 5.3e-9 $&vd 7.2e-9 $&vd 7.3e-9 $&judged_b 12e-9 $&judged_b
      alter @va[pwl] = wave_a
      alter @vb[pwl] = wave_b
      tran 20p 11n
      meas tran q_forced find v(q) at=6.9n
      meas tran q_judged find v(q) at=10.9n
      set forced = "$&q_forced"
      set judged = "$&q_judged"
      setplot const
      destroy all
      if ($forced gt half) ne previous
        echo "Error: the forced read did not set the previous Q"
      end
      if $judged gt half
        let high = split
      else
        let low = split
      end
      let iteration = iteration + 1
    end
    if (high gt 0.0799) | (low lt -0.0799)
      echo "Error: no toggle within 80 mV"
    end
    let sign_bit = codes[4 * k]
    let units = codes[4 * k + 1] + 2 * codes[4 * k + 2] + 4 * codes[4 * k + 3]
    let toggle = 500 * (low + high)
    echo "sign $&sign_bit units $&units previous_q $&previous toggle_mv = $&toggle"
    let previous = previous + 1
  end
  let k = k + 1
end
quit
.endc
.end
