gamsram trim search and sense-amplifier offset
* ----------------------------------------------------------------------------
* trim.sp    trim search and trimmed offset on the read path
* ----------------------------------------------------------------------------

.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* ============================================================================
* Parameters
* ============================================================================
* tstep falls after PRE_B and EQB release (0.7 ns at ss) and well before SAE
* (2.7 ns). tback lies in the precharge phase. ccpl gives about 88 mV of
* split for each volt of step at ss. search_mv adds a fixed split to
* every search read. After the search, which reads through column position 0
* as the tester sequence does, the toggle split at the searched code is
* bisected through each of the four column positions. with_step = 1 adds a
* pass at one unit beyond the searched code, which prints the trim step.
* with_shift = 1 shifts the code out after the search and compares it with
* TRIM. The shift adds 16 cycles to a sample and no mismatch bears
* on it, so the mismatch runs leave it out and one run at ss makes it.
* given_seed<n> and given_word<n> replace the search of the sample drawn with
* seed given_seed<n> by the code word given_word<n>, so that a code searched
* under one condition is read under another. Once any given_seed is set,
* every sample must be listed.
.param tfirst    = 2n
.param tclk      = 12n
.param thigh     = 8n
.param tedge     = 100p
.param tstep     = 1.2n
.param tback     = 9.5n
.param ccpl      = 4f
.param search_mv = 0
.param with_step = 0
.param with_shift = 0
.param given_seed1 = 0 given_word1 = 0 given_seed2 = 0 given_word2 = 0
.param given_seed3 = 0 given_word3 = 0 given_seed4 = 0 given_word4 = 0

* ============================================================================
* Supplies
* ============================================================================
VDD     vdd     0       {vdd}
VBENCH  vbench  0       {vdd}

* ============================================================================
* Bench inputs through kit buffers
* ============================================================================
* CEN and START are levels that the control section changes between cycles,
* away from every clock edge.
VCLK    clk_in  0       PULSE(0 {vdd} {tfirst-tedge/2} {tedge} {tedge} {thigh-tedge} {tclk})
XBCLK   clk_in  0 0 vbench vbench clk  sky130_fd_sc_hd__buf_2
VCEN    cen_in  0       0
XBCEN   cen_in  0 0 vbench vbench cen  sky130_fd_sc_hd__buf_2
* A[1:0] picks the column position of a read; the control section sets it
* between cycles.
VA0     a0_in   0       0
VA1     a1_in   0       0
XBA0    a0_in   0 0 vbench vbench a0   sky130_fd_sc_hd__buf_2
XBA1    a1_in   0 0 vbench vbench a1   sky130_fd_sc_hd__buf_2
XBA2    0       0 0 vbench vbench a2   sky130_fd_sc_hd__buf_2
XBA3    0       0 0 vbench vbench a3   sky130_fd_sc_hd__buf_2
XBA4    0       0 0 vbench vbench a4   sky130_fd_sc_hd__buf_2
XBA5    0       0 0 vbench vbench a5   sky130_fd_sc_hd__buf_2
XBTM    tm_out  0 0 vbench vbench tm   sky130_fd_sc_hd__buf_2

* ============================================================================
* Timing control
* ============================================================================
* Reads only, so WEN is high and D low.
XTIMING clk cen vdd tm a0 a1 a2 a3 a4 a5 0 0 0 0
+       ra2 ra3 ra4 ra5 wlenb pre_b eqb sae rsb0 rsb1 rsb2 rsb3 ws0 ws1 ws2 ws3
+       wd0 wd1 wd2 wd3 vdd 0 timing_control

* WLENB load, the four enable gates of the high predecoder (13.5 fF of
* switched charge at tt) and their 6 fF wire
CWLENB  wlenb   0       20f

* ============================================================================
* Column groups
* ============================================================================
* Every column carries the load of its 16 cells as their access devices
* alone, eight to a stored 0 and eight to a stored 1 on each bitline. The
* bench raises no wordline, and with its wordline low a cell shows its
* bitline only the junction, overlap and leakage of its access device. Every
* column has its precharge and wire.

.subckt trim_column BL BLB PRE_B VDD VSS
* the access device of the cell, as in bitcell.spice, m = 8 for eight cells
XPG0  BL  VSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.6 l=0.3 ad=0.174 as=0.174 pd=1.78 ps=1.78 m=8
XPG1  BL  VSS VDD VSS sky130_fd_pr__nfet_01v8 w=0.6 l=0.3 ad=0.174 as=0.174 pd=1.78 ps=1.78 m=8
XPGB0 BLB VSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.6 l=0.3 ad=0.174 as=0.174 pd=1.78 ps=1.78 m=8
XPGB1 BLB VSS VDD VSS sky130_fd_pr__nfet_01v8 w=0.6 l=0.3 ad=0.174 as=0.174 pd=1.78 ps=1.78 m=8
XPRE  BL BLB PRE_B VDD precharge

* bitline wire estimates
CBL  BL  VSS 10f
CBLB BLB VSS 10f
.ends

* The split comes from a step on a small capacitor on one bitline of every
* column after precharge releases, which returns while precharge is on again.
* Only the selected column passes it to the amplifier. LEVEL is the step
* asked of the next read, in volts, positive to lower BLB; the control
* section sets it between cycles, while WINDOW is low.
.subckt trim_group RSB0 RSB1 RSB2 RSB3 WS0 WS1 WS2 WS3 D SA SAB PRE_B LEVEL WINDOW VDD VSS
XCOL0 BL0 BLB0 PRE_B VDD VSS trim_column
XCOL1 BL1 BLB1 PRE_B VDD VSS trim_column
XCOL2 BL2 BLB2 PRE_B VDD VSS trim_column
XCOL3 BL3 BLB3 PRE_B VDD VSS trim_column
XMUX  BL0 BLB0 BL1 BLB1 BL2 BLB2 BL3 BLB3 RSB0 RSB1 RSB2 RSB3 WS0 WS1 WS2 WS3
+     D SA SAB VDD VSS column_mux
BSPA  DRIVEA 0 V = -max(-v(LEVEL), 0) * v(WINDOW)
BSPB  DRIVEB 0 V = -max(v(LEVEL), 0) * v(WINDOW)
CCPA0 DRIVEA BL0  {ccpl}
CCPB0 DRIVEB BLB0 {ccpl}
CCPA1 DRIVEA BL1  {ccpl}
CCPB1 DRIVEB BLB1 {ccpl}
CCPA2 DRIVEA BL2  {ccpl}
CCPB2 DRIVEB BLB2 {ccpl}
CCPA3 DRIVEA BL3  {ccpl}
CCPB3 DRIVEB BLB3 {ccpl}

* multiplexed bitline to amplifier input
CSA   SA  VSS 3f
CSAB  SAB VSS 3f
.ends

* step window, 1 V while the split is applied, with a 1 ns return
VWIN    window  0       PULSE(0 1 {tfirst+tstep} {tedge} 1n {tback-tstep-tedge} {tclk})
VL0     level0  0       0
VL1     level1  0       0
VL2     level2  0       0
VL3     level3  0       0

XG0 rsb0 rsb1 rsb2 rsb3 ws0 ws1 ws2 ws3 wd0 sa0 sab0 pre_b level0 window vdd 0 trim_group
XG1 rsb0 rsb1 rsb2 rsb3 ws0 ws1 ws2 ws3 wd1 sa1 sab1 pre_b level1 window vdd 0 trim_group
XG2 rsb0 rsb1 rsb2 rsb3 ws0 ws1 ws2 ws3 wd2 sa2 sab2 pre_b level2 window vdd 0 trim_group
XG3 rsb0 rsb1 rsb2 rsb3 ws0 ws1 ws2 ws3 wd3 sa3 sab3 pre_b level3 window vdd 0 trim_group

* ============================================================================
* Sense bank and its load
* ============================================================================
XSENSE  sa0 sab0 sa1 sab1 sa2 sab2 sa3 sab3 sae eqb
+       trim0 trim1 trim2 trim3 trim4 trim5 trim6 trim7
+       trim8 trim9 trim10 trim11 trim12 trim13 trim14 trim15
+       q0 q1 q2 q3 vdd 0 sense_bank

XLQ0    q0 0 0 vbench vbench qload0 sky130_fd_sc_hd__inv_2
XLQ1    q1 0 0 vbench vbench qload1 sky130_fd_sc_hd__inv_2
XLQ2    q2 0 0 vbench vbench qload2 sky130_fd_sc_hd__inv_2
XLQ3    q3 0 0 vbench vbench qload3 sky130_fd_sc_hd__inv_2
CQ0     q0      0       5f
CQ1     q1      0       5f
CQ2     q2      0       5f
CQ3     q3      0       5f

* ============================================================================
* Trim controller
* ============================================================================
* CODE stands for the tester's static pins. It is zero until the searched
* code has been shifted out, and then carries that code.

VRST    rst_in   0 PWL(0 0 1.5n 0 {1.5n+tedge} {vdd})
VSTART  start_in 0 0
VC0     code0    0 0
VC1     code1    0 0
VC2     code2    0 0
VC3     code3    0 0
VC4     code4    0 0
VC5     code5    0 0
VC6     code6    0 0
VC7     code7    0 0
VC8     code8    0 0
VC9     code9    0 0
VC10    code10   0 0
VC11    code11   0 0
VC12    code12   0 0
VC13    code13   0 0
VC14    code14   0 0
VC15    code15   0 0

AIN  [clk rst_in start_in q3 q2 q1 q0
+     code15 code14 code13 code12 code11 code10 code9 code8
+     code7 code6 code5 code4 code3 code2 code1 code0]
+    [d_clk d_rst d_start d_q3 d_q2 d_q1 d_q0
+     d_c15 d_c14 d_c13 d_c12 d_c11 d_c10 d_c9 d_c8
+     d_c7 d_c6 d_c5 d_c4 d_c3 d_c2 d_c1 d_c0] trim_sample
ALOGIC [d_clk d_rst d_start d_q3 d_q2 d_q1 d_q0
+       d_c15 d_c14 d_c13 d_c12 d_c11 d_c10 d_c9 d_c8
+       d_c7 d_c6 d_c5 d_c4 d_c3 d_c2 d_c1 d_c0]
+      [d_tm d_t15 d_t14 d_t13 d_t12 d_t11 d_t10 d_t9 d_t8
+       d_t7 d_t6 d_t5 d_t4 d_t3 d_t2 d_t1 d_t0 d_done d_shift d_serial] trim_logic
AOUT [d_tm d_t15 d_t14 d_t13 d_t12 d_t11 d_t10 d_t9 d_t8
+     d_t7 d_t6 d_t5 d_t4 d_t3 d_t2 d_t1 d_t0 d_done d_shift d_serial]
+    [tm_out tpin15 tpin14 tpin13 tpin12 tpin11 tpin10 tpin9 tpin8
+     tpin7 tpin6 tpin5 tpin4 tpin3 tpin2 tpin1 tpin0 done shift serial] trim_drive

* 50 ps to sample, 300 ps from clock to output as for a kit flop
.model trim_sample adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=50p fall_delay=50p
.model trim_logic  d_cosim simulation="$ROOT/build/trim_controller.so" delay=300p
.model trim_drive  dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise={tedge} t_fall={tedge}

* static trim pins, each through a kit buffer
XBT0  tpin0  0 0 vbench vbench trim0  sky130_fd_sc_hd__buf_2
XBT1  tpin1  0 0 vbench vbench trim1  sky130_fd_sc_hd__buf_2
XBT2  tpin2  0 0 vbench vbench trim2  sky130_fd_sc_hd__buf_2
XBT3  tpin3  0 0 vbench vbench trim3  sky130_fd_sc_hd__buf_2
XBT4  tpin4  0 0 vbench vbench trim4  sky130_fd_sc_hd__buf_2
XBT5  tpin5  0 0 vbench vbench trim5  sky130_fd_sc_hd__buf_2
XBT6  tpin6  0 0 vbench vbench trim6  sky130_fd_sc_hd__buf_2
XBT7  tpin7  0 0 vbench vbench trim7  sky130_fd_sc_hd__buf_2
XBT8  tpin8  0 0 vbench vbench trim8  sky130_fd_sc_hd__buf_2
XBT9  tpin9  0 0 vbench vbench trim9  sky130_fd_sc_hd__buf_2
XBT10 tpin10 0 0 vbench vbench trim10 sky130_fd_sc_hd__buf_2
XBT11 tpin11 0 0 vbench vbench trim11 sky130_fd_sc_hd__buf_2
XBT12 tpin12 0 0 vbench vbench trim12 sky130_fd_sc_hd__buf_2
XBT13 tpin13 0 0 vbench vbench trim13 sky130_fd_sc_hd__buf_2
XBT14 tpin14 0 0 vbench vbench trim14 sky130_fd_sc_hd__buf_2
XBT15 tpin15 0 0 vbench vbench trim15 sky130_fd_sc_hd__buf_2

* ============================================================================
* Saved nodes and constants for the control section
* ============================================================================
.save v(sae) v(sa0) v(sab0) v(sa1) v(sab1) v(sa2) v(sab2) v(sa3) v(sab3)
+     v(q0) v(q1) v(q2) v(q3) v(tm) v(shift) v(serial)
+     v(trim0) v(trim1) v(trim2) v(trim3) v(trim4) v(trim5) v(trim6) v(trim7)
+     v(trim8) v(trim9) v(trim10) v(trim11) v(trim12) v(trim13) v(trim14) v(trim15)

* With the default trtol one time step could span the SAE edge and the
* decision, and the toggle split of an amplifier came out up to 12 mV wrong
* (note "Amplifier decisions lost to the time step").
.options trtol=1

* Device bypass is left off, although it saves about a sixth of the CPU. It
* reuses a transistor's last evaluation while its terminal voltages move by
* less than reltol times their level, about 1.5 mV here, which is coarser
* than the 0.63 mV last bracket. At ss it moved a code-zero toggle split by
* 0.66 mV.

.csparam vlevel       = {vdd}
.csparam search_split = {search_mv*1m}
.csparam first_edge   = {tfirst}
.csparam period       = {tclk}
.csparam step_pass    = {with_step}
.csparam shift_pass   = {with_shift}
.csparam seed1        = {given_seed1}
.csparam seed2        = {given_seed2}
.csparam seed3        = {given_seed3}
.csparam seed4        = {given_seed4}
.csparam word1        = {given_word1}
.csparam word2        = {given_word2}
.csparam word3        = {given_word3}
.csparam word4        = {given_word4}

.control
set noaskquit

* ============================================================================
* Sequence
* ============================================================================
* One transient holds the whole sequence. It pauses 11 ns after each clock
* edge, once Q holds the read and the split step has returned, and the next
* read's split is set there. Each amplifier bisects its toggle split once,
* one step a read. The Q left by the read before moved the toggle split by
* less than the last bracket (0.75 mV) in two samples at ss, so the reads
* after a 0 and after a 1 are not bisected apart.
* Phase 0 finds the toggle split at code zero, the search runs next, phase 1
* finds the toggle split at the searched code, phases 2 to 4 find it at the
* same code through column positions 1 to 3, and phase 5, with with_step, at
* one unit further. Every phase but 2 to 4 reads through position 0.

let half      = vlevel / 2
let pause     = 11e-9
let ratio     = vector(4) * 0 + 0.088
let weight    = 2 ^ vector(4)
let searched  = vector(4) * 0
let stepped   = vector(4) * 0
let toggle    = vector(24) * 0
let toggle_pin = vector(24) * 0
let level     = vector(4) * 0
let asked     = vector(4) * 0
let measured  = vector(4) * 0
let qread     = vector(4) * 0
let cycle     = -1
let last_pass = 4 + step_pass
let m0 = 0
let m1 = 0
let m2 = 0
let m3 = 0
let r0 = 0
let r1 = 0
let r2 = 0
let r3 = 0
let hold0 = 0
let hold1 = 0
let hold2 = 0
let hold3 = 0
let tmhold = 0
let serialbit = 0
let shiftbit = 0

* given code of this sample, -1 when it is searched
let sample_seed = $rndseed
let given = -1
if seed1 eq sample_seed
  let given = word1
end
if seed2 eq sample_seed
  let given = word2
end
if seed3 eq sample_seed
  let given = word3
end
if seed4 eq sample_seed
  let given = word4
end
if (given lt 0) & ((seed1 + seed2 + seed3 + seed4) gt 0)
  echo "Error: no code is given for seed $&sample_seed"
end

* first pause before the first edge, then the transient, which every later
* pause resumes
let t_pause = first_edge - 1e-9
stop when time > $&t_pause
tran 0.5n 2u

let pass = 0
while pass le last_pass

  if (pass eq 1) & (given ge 0)
    let i = 0
    while i lt 4
      let searched[i] = floor(given / 16 ^ i) - 16 * floor(given / 16 ^ (i + 1))
      let i = i + 1
    end
    echo "given_word = $&given"
  end

  if (pass eq 1) & (given lt 0)
* ============================================================================
* Search
* ============================================================================
* START is high at the next edge. TM reads run on that edge's next five, and
* CEN rises before the sixth so that the shift cycles make no access.
    let search_edge = cycle + 1
    let i = 0
    while i lt 4
      let a = search_split / ratio[i]
      alter vl$&i dc = $&a
      let i = i + 1
    end
    alter vstart dc = $&vlevel

    let t_pause = first_edge + search_edge * period + pause
    delete all
    stop when time > $&t_pause
    resume
    alter vstart dc = 0

    let t_pause = first_edge + (search_edge + 5) * period + 9e-9
    delete all
    stop when time > $&t_pause
    resume
    alter vcen dc = $&vlevel

    let last_edge = search_edge + 5 + 16 * shift_pass
    let t_pause = first_edge + last_edge * period + pause
    delete all
    stop when time > $&t_pause
    resume

* The final code shows on TRIM in the cycle after the last decision. With
* with_shift it is then shifted out MSB first, and the serial copy, which
* is the tester's, is the one used.
    let thold   = first_edge + (search_edge + 5) * period + 6e-9
    let tserial = first_edge + (search_edge + 6) * period + 6e-9
    let held0 = (v(trim0) + 2 * v(trim1) + 4 * v(trim2) + 8 * v(trim3)) / vlevel
    let held1 = (v(trim4) + 2 * v(trim5) + 4 * v(trim6) + 8 * v(trim7)) / vlevel
    let held2 = (v(trim8) + 2 * v(trim9) + 4 * v(trim10) + 8 * v(trim11)) / vlevel
    let held3 = (v(trim12) + 2 * v(trim13) + 4 * v(trim14) + 8 * v(trim15)) / vlevel
    unlet hold0 hold1 hold2 hold3 tmhold
    meas tran hold0 find held0 at=$&thold
    meas tran hold1 find held1 at=$&thold
    meas tran hold2 find held2 at=$&thold
    meas tran hold3 find held3 at=$&thold
    meas tran tmhold find v(tm) at=$&thold
    let heldword = floor(hold0 + 0.5) + 16 * floor(hold1 + 0.5)
    let heldword = heldword + 256 * floor(hold2 + 0.5) + 4096 * floor(hold3 + 0.5)

    let word = heldword
    if tmhold lt half
      echo "Error: the search had ended before the hold cycle"
    end

    if shift_pass gt 0
      let word = 0
      let shifted = 0
      let j = 0
      while j lt 16
        let sample_time = tserial + j * period
        unlet serialbit shiftbit
        meas tran serialbit find v(serial) at=$&sample_time
        meas tran shiftbit find v(shift) at=$&sample_time
        let word = 2 * word + (serialbit gt half)
        let shifted = shifted + (shiftbit gt half)
        let j = j + 1
      end
      let shift_errors = (shifted ne 16) + (word ne heldword)
      echo "shift_errors = $&shift_errors"
    end
    echo "search_word = $&word"

    let i = 0
    while i lt 4
      let searched[i] = floor(word / 16 ^ i) - 16 * floor(word / 16 ^ (i + 1))
      let i = i + 1
    end
    let cycle = last_edge
  end

* ============================================================================
* Toggle split by bisection
* ============================================================================
  let nibble = searched
  if pass eq 0
    let nibble = vector(4) * 0
  end
  if pass eq 5
    let nibble = stepped
  end
  let position = 0
  if (pass ge 2) & (pass le 4)
    let position = pass - 1
  end
  let a_low  = vlevel * (position - 2 * floor(position / 2))
  let a_high = vlevel * floor(position / 2)
  alter va0 dc = $&a_low
  alter va1 dc = $&a_high
  let n = 0
  while n lt 16
    let amp = floor(n / 4)
    let bit = floor(nibble[amp] / weight[n - 4 * amp])
    let bit = (bit - 2 * floor(bit / 2)) * vlevel
    alter vc$&n dc = $&bit
    let n = n + 1
  end
  alter vcen dc = 0

  let limit = 0.024
  let steps = 6
  if pass eq 0
    let limit = 0.04
    let steps = 7
  end
  if (pass eq 1) & (given lt 0)
    let limit = 0.012
    let steps = 5
  end
* Positions 1 to 3 are bisected over 12 mV either side of the position-0
* toggle split, in 5 steps.
  let centre = vector(4) * 0
  if (pass ge 2) & (pass le 4)
    let limit = 0.012
    let steps = 5
    let i = 0
    while i lt 4
      let centre[i] = toggle[4 + i]
      let i = i + 1
    end
  end
  let low        = centre - limit
  let high       = centre + limit
  let split_low  = low
  let split_high = high
  let zeros = vector(4) * 0
  let ones  = vector(4) * 0

* Every read is one bisection step of every amplifier, whatever Q the read
* before it left.
  let reads = 0
  while reads lt steps
    let asked = (low + high) / 2
    let level = asked / ratio
    let i = 0
    while i lt 4
      let a = level[i]
      alter vl$&i dc = $&a
      let i = i + 1
    end

    let cycle   = cycle + 1
    let edge    = first_edge + cycle * period
    let t_pause = edge + pause
    delete all
    stop when time > $&t_pause
    resume

* the split at SAE and the Q that this read left
    let t_q = edge + pause - 0.2e-9
    let split_now0 = v(sa0) - v(sab0)
    let split_now1 = v(sa1) - v(sab1)
    let split_now2 = v(sa2) - v(sab2)
    let split_now3 = v(sa3) - v(sab3)
    unlet m0 m1 m2 m3 r0 r1 r2 r3
    meas tran m0 find split_now0 when v(sae)=$&half rise=1 td=$&edge
    meas tran m1 find split_now1 when v(sae)=$&half rise=1 td=$&edge
    meas tran m2 find split_now2 when v(sae)=$&half rise=1 td=$&edge
    meas tran m3 find split_now3 when v(sae)=$&half rise=1 td=$&edge
    meas tran r0 find v(q0) at=$&t_q
    meas tran r1 find v(q1) at=$&t_q
    meas tran r2 find v(q2) at=$&t_q
    meas tran r3 find v(q3) at=$&t_q
    let measured[0] = m0
    let measured[1] = m1
    let measured[2] = m2
    let measured[3] = m3
    let qread[0] = r0 gt half
    let qread[1] = r1 gt half
    let qread[2] = r2 gt half
    let qread[3] = r3 gt half

* The first read of phase 0 has no step and the second a step of half the
* range, so their difference calibrates the coupling, and the second read's
* asked split is corrected to it. The first guess only sets that step.
    if (pass eq 0) & (reads eq 1)
      let ratio = (measured - previous_split) / (level - previous_level)
      let asked = ratio * level
    end
    let previous_split = measured
    let previous_level = level

* the bracket of each amplifier, on the asked splits and the measured ones
    let i = 0
    while i lt 4
      if qread[i] gt 0
        let high[i] = asked[i]
        let split_high[i] = measured[i]
        let ones[i] = ones[i] + 1
      else
        let low[i] = asked[i]
        let split_low[i] = measured[i]
        let zeros[i] = zeros[i] + 1
      end
      let i = i + 1
    end
    let reads = reads + 1
  end

* A bisection that never read both values has no toggle inside its range.
  if (vecmin(ones) eq 0) | (vecmin(zeros) eq 0)
    echo "Error: a bisection did not bracket a toggle within $&limit V of its centre"
  end
* The toggle split is taken on the asked split, which the bitlines would
* carry with no amplifier on them. The split at the amplifier's pins also
* holds what the bank itself leaves on its inputs before SAE, 1 to 4 mV on
* the extraction, which a data read and a search read see alike and which
* the search therefore trims out. The pin figure is printed beside it.
  let i = 0
  while i lt 4
    let toggle[4 * pass + i] = (low[i] + high[i]) / 2
    let toggle_pin[4 * pass + i] = (split_low[i] + split_high[i]) / 2
    let i = i + 1
  end

* one unit further, or one back at full magnitude
  if pass eq 1
    let magnitude = searched - 8 * floor(searched / 8)
    let stepped = searched + 1 - 2 * (magnitude eq 7)
  end

  let pass = pass + 1
end

* ============================================================================
* Figures
* ============================================================================
* Adding a unit on the SAB side (SIGN = 1) moves the toggle split up, so the
* step is positive when the trim works the right way round.

let i = 0
while i lt 4
  let sign_bit  = floor(searched[i] / 8)
  let magnitude = searched[i] - 8 * sign_bit
  let units     = magnitude * (2 * sign_bit - 1)
  let zero_code = 1000 * toggle[i]
  let trimmed   = 1000 * toggle[4 + i]
  let zero_pin  = 1000 * toggle_pin[i]
  let trimmed_pin = 1000 * toggle_pin[4 + i]
  let through1 = 1000 * toggle[8 + i]
  let through2 = 1000 * toggle[12 + i]
  let through3 = 1000 * toggle[16 + i]
  let code     = searched[i]
  echo "code = $&code"
  echo "trim_units = $&units"
  echo "offset_mv = $&trimmed"
  echo "offset_position_mv = $&trimmed"
  echo "offset_position_mv = $&through1"
  echo "offset_position_mv = $&through2"
  echo "offset_position_mv = $&through3"
  echo "offset_zero_code_mv = $&zero_code"
  echo "offset_pin_mv = $&trimmed_pin"
  echo "offset_zero_code_pin_mv = $&zero_pin"
  if i eq 0
    echo "offset_untrimmed_mv = $&zero_code"
  end
  if step_pass gt 0
    let further = stepped[i] - 8 * floor(stepped[i] / 8)
    let moved   = 1000 * toggle[20 + i] - trimmed
    let step_mv = moved / ((further - magnitude) * (2 * sign_bit - 1))
    echo "step_mv = $&step_mv"
  end
  let i = i + 1
end
let ratio_mv = 1000 * ratio
echo "coupling_mv_per_v = $&ratio_mv"
let cycles = cycle + 1
echo "cycles_simulated = $&cycles"
rusage
quit
.endc

.end
