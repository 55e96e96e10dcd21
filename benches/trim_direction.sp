gamsram trim direction of the sense bank
* ----------------------------------------------------------------------------
* trim_direction.sp    full-scale trim of the bank alone, both signs
* ----------------------------------------------------------------------------

.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* At the default truncation tolerance one time step could span the SAE edge
* and the latch decision, and millivolt reads came out wrong ("Amplifier
* decisions lost to the time step"). trtol is 1 as in the other trim benches.
.options trtol=1

* ============================================================================
* Supply, equalize and sense enable
* ============================================================================
* Two reads a run. The first, at 1 ns, is forced to set the previous Q, and
* the second, at 7 ns, is the one judged. SAE of the judged read stays high
* for 6 ns, because close to the toggle split the latch resolves slowly. At
* ss one read took 7.6 ns, and a 16 ns window gave the same figures.
VDD     vdd     0       {vdd}
VEQ     eq_in   0       PWL(0 0 1n 0 1.1n {vdd} 5n {vdd} 5.1n 0 7n 0 7.1n {vdd} 15n {vdd} 15.1n 0)
VSE     se_in   0       PWL(0 0 2.8n 0 2.9n {vdd} 5n {vdd} 5.1n 0 8.8n 0 8.9n {vdd} 15n {vdd} 15.1n 0)
XBEQ    eq_in   0 0 vdd vdd eqb sky130_fd_sc_hd__buf_2
XBSE    se_in   0 0 vdd vdd sae sky130_fd_sc_hd__buf_2

* ============================================================================
* Inputs through the bitline impedance
* ============================================================================
* Each amplifier has its own pair of inputs. The control section rewrites
* the sources before each run.

VA0     a_src0  0       PWL(0 {vdd} 1n {vdd})
RA01    a_src0  bla0    3k
CA01    bla0    0       30f
RA02    bla0    sa0     1k
CA02    sa0     0       3f
VB0     b_src0  0       PWL(0 {vdd} 1n {vdd})
RB01    b_src0  blb0    3k
CB01    blb0    0       30f
RB02    blb0    sab0    1k
CB02    sab0    0       3f

VA1     a_src1  0       PWL(0 {vdd} 1n {vdd})
RA11    a_src1  bla1    3k
CA11    bla1    0       30f
RA12    bla1    sa1     1k
CA12    sa1     0       3f
VB1     b_src1  0       PWL(0 {vdd} 1n {vdd})
RB11    b_src1  blb1    3k
CB11    blb1    0       30f
RB12    blb1    sab1    1k
CB12    sab1    0       3f

VA2     a_src2  0       PWL(0 {vdd} 1n {vdd})
RA21    a_src2  bla2    3k
CA21    bla2    0       30f
RA22    bla2    sa2     1k
CA22    sa2     0       3f
VB2     b_src2  0       PWL(0 {vdd} 1n {vdd})
RB21    b_src2  blb2    3k
CB21    blb2    0       30f
RB22    blb2    sab2    1k
CB22    sab2    0       3f

VA3     a_src3  0       PWL(0 {vdd} 1n {vdd})
RA31    a_src3  bla3    3k
CA31    bla3    0       30f
RA32    bla3    sa3     1k
CA32    sa3     0       3f
VB3     b_src3  0       PWL(0 {vdd} 1n {vdd})
RB31    b_src3  blb3    3k
CB31    blb3    0       30f
RB32    blb3    sab3    1k
CB32    sab3    0       3f

* ============================================================================
* Bank and load
* ============================================================================
* Static codes through kit buffers: amplifiers 0 and 3 at zero, amplifier 1
* at full scale on the SAB side (SIGN = 1), amplifier 2 at full scale on the
* SA side.
XBHI    vdd     0 0 vdd vdd high sky130_fd_sc_hd__buf_2
XBLO    0       0 0 vdd vdd low  sky130_fd_sc_hd__buf_2
XBANK   sa0 sab0 sa1 sab1 sa2 sab2 sa3 sab3 sae eqb
+       low  low  low  low
+       high high high high
+       high high high low
+       low  low  low  low
+       q0 q1 q2 q3 vdd 0 sense_bank
XL0     q0      0 0 vdd vdd ql0 sky130_fd_sc_hd__inv_2
XL1     q1      0 0 vdd vdd ql1 sky130_fd_sc_hd__inv_2
XL2     q2      0 0 vdd vdd ql2 sky130_fd_sc_hd__inv_2
XL3     q3      0 0 vdd vdd ql3 sky130_fd_sc_hd__inv_2
CQ0     q0      0       5f
CQ1     q1      0       5f
CQ2     q2      0       5f
CQ3     q3      0       5f

.control
set noaskquit
op
set supply = "$&v(vdd)"
setplot const
let vd = $supply
let half = vd / 2

* ============================================================================
* Toggle split by bisection, after a read of 0
* ============================================================================
* A positive split lowers SAB, so SA > SAB reads 1. The four amplifiers are
* bisected together, one run a step, to a bracket of 0.125 mV. The window
* is centred 0.1 mV above zero, because a matched latch given exactly zero
* never decides.
let force = 0.25
let low = vector(4) * 0 - 0.0639
let high = vector(4) * 0 + 0.0641
let judged = vector(4) * 0
let forced = vector(4) * 0
let decided = vector(4) * 0
let slowest = 0
let undecided = 0

let iteration = 0
while iteration lt 10
  let split = (low + high) / 2
  let forced_a = vd - force
  let part = split[0]
  let level_a = vd + part * (part lt 0)
  let level_b = vd - part * (part gt 0)
  compose wave_a values 0 $&vd 1.2e-9 $&vd 1.3e-9 $&forced_a 5.2e-9 $&forced_a 5.3e-9 $&vd 7.2e-9 $&vd 7.3e-9 $&level_a 16e-9 $&level_a
  compose wave_b values 0 $&vd 7.2e-9 $&vd 7.3e-9 $&level_b 16e-9 $&level_b
  alter @va0[pwl] = wave_a
  alter @vb0[pwl] = wave_b
  let part = split[1]
  let level_a = vd + part * (part lt 0)
  let level_b = vd - part * (part gt 0)
  compose wave_a values 0 $&vd 1.2e-9 $&vd 1.3e-9 $&forced_a 5.2e-9 $&forced_a 5.3e-9 $&vd 7.2e-9 $&vd 7.3e-9 $&level_a 16e-9 $&level_a
  compose wave_b values 0 $&vd 7.2e-9 $&vd 7.3e-9 $&level_b 16e-9 $&level_b
  alter @va1[pwl] = wave_a
  alter @vb1[pwl] = wave_b
  let part = split[2]
  let level_a = vd + part * (part lt 0)
  let level_b = vd - part * (part gt 0)
  compose wave_a values 0 $&vd 1.2e-9 $&vd 1.3e-9 $&forced_a 5.2e-9 $&forced_a 5.3e-9 $&vd 7.2e-9 $&vd 7.3e-9 $&level_a 16e-9 $&level_a
  compose wave_b values 0 $&vd 7.2e-9 $&vd 7.3e-9 $&level_b 16e-9 $&level_b
  alter @va2[pwl] = wave_a
  alter @vb2[pwl] = wave_b
  let part = split[3]
  let level_a = vd + part * (part lt 0)
  let level_b = vd - part * (part gt 0)
  compose wave_a values 0 $&vd 1.2e-9 $&vd 1.3e-9 $&forced_a 5.2e-9 $&forced_a 5.3e-9 $&vd 7.2e-9 $&vd 7.3e-9 $&level_a 16e-9 $&level_a
  compose wave_b values 0 $&vd 7.2e-9 $&vd 7.3e-9 $&level_b 16e-9 $&level_b
  alter @va3[pwl] = wave_a
  alter @vb3[pwl] = wave_b
  tran 20p 15n

  * judged read
  meas tran f0 find v(q0) at=6.9n
  meas tran f1 find v(q1) at=6.9n
  meas tran f2 find v(q2) at=6.9n
  meas tran f3 find v(q3) at=6.9n
  meas tran j0 find v(q0) at=14.9n
  meas tran j1 find v(q1) at=14.9n
  meas tran j2 find v(q2) at=14.9n
  meas tran j3 find v(q3) at=14.9n

  * decision time
  * The output gap is forced over half VDD at 14.8 ns, so an amplifier that
  * has not decided by then gives that time and no failed measure.
  let gap0 = abs(v(xbank.xa0.outn) - v(xbank.xa0.outp)) + $&vd * (time gt 14.8e-9)
  let gap1 = abs(v(xbank.xa1.outn) - v(xbank.xa1.outp)) + $&vd * (time gt 14.8e-9)
  let gap2 = abs(v(xbank.xa2.outn) - v(xbank.xa2.outp)) + $&vd * (time gt 14.8e-9)
  let gap3 = abs(v(xbank.xa3.outn) - v(xbank.xa3.outp)) + $&vd * (time gt 14.8e-9)
  meas tran sae_on when v(sae)=$&half rise=2
  meas tran d0 when gap0=$&half rise=1 td=8.8n
  meas tran d1 when gap1=$&half rise=1 td=8.8n
  meas tran d2 when gap2=$&half rise=1 td=8.8n
  meas tran d3 when gap3=$&half rise=1 td=8.8n

  set last = $curplot
  setplot const
  let forced[0] = {$last}.f0
  let forced[1] = {$last}.f1
  let forced[2] = {$last}.f2
  let forced[3] = {$last}.f3
  let judged[0] = {$last}.j0 gt half
  let judged[1] = {$last}.j1 gt half
  let judged[2] = {$last}.j2 gt half
  let judged[3] = {$last}.j3 gt half
  let decided[0] = {$last}.d0
  let decided[1] = {$last}.d1
  let decided[2] = {$last}.d2
  let decided[3] = {$last}.d3
  let undecided = undecided + 4 * mean(decided gt 14.79e-9)
  let late = vecmax(decided * (decided lt 14.79e-9)) - {$last}.sae_on
  let slowest = slowest + (late - slowest) * (late gt slowest)
  destroy $last
  if vecmax(forced) gt half
    echo "Error: a forced read did not set Q to 0"
  end
  let high = judged * split + (1 - judged) * high
  let low  = judged * low + (1 - judged) * split
  let iteration = iteration + 1
end
if (vecmax(high) gt 0.064) | (vecmin(low) lt -0.0638)
  echo "Error: no toggle within 64 mV"
end

* ============================================================================
* Figures
* ============================================================================
* Both full-scale corrections are positive when each sign moves the toggle
* split the way the trim search expects.
let toggle = 500 * (low + high)
let zero = (toggle[0] + toggle[3]) / 2
let up = toggle[1] - zero
let down = zero - toggle[2]
let value = toggle[0]
echo "toggle_zero_mv = $&value"
let value = toggle[3]
echo "toggle_zero_mv = $&value"
echo "full_scale_up_mv = $&up"
echo "full_scale_down_mv = $&down"
echo "correction_mv = $&up"
echo "correction_mv = $&down"
let value = slowest * 1e9
echo "decision_ns = $&value"
echo "undecided_reads = $&undecided"
quit
.endc
.end
