gamsram trim step on the read path by code
* ----------------------------------------------------------------------------
* trim_step.sp    toggle split by trim code on the read path
* ----------------------------------------------------------------------------

.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* ============================================================================
* Parameters
* ============================================================================
* The read path of the trim bench without its controller. code<i> is the
* signed code of amplifier i (sign bit set for a positive code). r<k>s<i> is
* the split asked of amplifier i in read k, as the volts that the coupling
* source steps (positive lowers BLB, so SA > SAB). The bisection window of
* amplifier i is centred on code<i> times guess.
* Give all four amplifiers the same code when a step is measured. Amplifiers
* that decide differently in one read move each other's toggle split by a
* few mV (at ss with the first unit, -1.1 mV at code zero with the others
* alike, against -4.5 mV beside codes +1, -1 and +7).

.param tfirst    = 2n
.param tclk      = 12n
.param thigh     = 8n
.param tedge     = 100p
.param tstep     = 1.2n
.param tback     = 9.5n
.param ccpl      = 4f

.param r1s0=0 r1s1=0 r1s2=0 r1s3=0
.param r2s0=0 r2s1=0 r2s2=0 r2s3=0
.param r3s0=0 r3s1=0 r3s2=0 r3s3=0
.param r4s0=0 r4s1=0 r4s2=0 r4s3=0
.param code0=0 code1=0 code2=0 code3=0
.param guess  = 0.0045
.param window = 0.04
.param steps  = 8
.param tmax   = 0.5n

* The default truncation tolerance let a step span the SAE edge and the latch
* decision, so reads came out wrong (a 190 mV forced read at slow_n_cold with
* code 7). trtol = 1 fixes it at twice the time points. tstep must end before
* SAE: at ff SAE crosses a tenth of VDD 1.17 ns after the clock, so the step
* is set to 0.6 ns there and at 1.95 V.
.option trtol=1

* ============================================================================
* Supplies
* ============================================================================
VDD     vdd     0       {vdd}
VBENCH  vbench  0       {vdd}

* ============================================================================
* Bench inputs through kit buffers
* ============================================================================
VCLK    clk_in  0       PULSE(0 {vdd} {tfirst-tedge/2} {tedge} {tedge} {thigh-tedge} {tclk})
XBCLK   clk_in  0 0 vbench vbench clk  sky130_fd_sc_hd__buf_2
VCEN    cen_in  0       0
XBCEN   cen_in  0 0 vbench vbench cen  sky130_fd_sc_hd__buf_2
XBA0    0       0 0 vbench vbench a0   sky130_fd_sc_hd__buf_2
XBA1    0       0 0 vbench vbench a1   sky130_fd_sc_hd__buf_2
XBA2    0       0 0 vbench vbench a2   sky130_fd_sc_hd__buf_2
XBA3    0       0 0 vbench vbench a3   sky130_fd_sc_hd__buf_2
XBA4    0       0 0 vbench vbench a4   sky130_fd_sc_hd__buf_2
XBA5    0       0 0 vbench vbench a5   sky130_fd_sc_hd__buf_2
XBTM    0       0 0 vbench vbench tm   sky130_fd_sc_hd__buf_2

* ============================================================================
* Timing control
* ============================================================================
* Reads only, so WEN is high and D low. TM stays low, and no cell has a
* wordline.
XTIMING clk cen vdd tm a0 a1 a2 a3 a4 a5 0 0 0 0
+       ra2 ra3 ra4 ra5 wlenb pre_b eqb sae rsb0 rsb1 rsb2 rsb3 ws0 ws1 ws2 ws3
+       wd0 wd1 wd2 wd3 vdd 0 timing_control

* WLENB load, the four enable gates of the high predecoder (13.5 fF of
* switched charge at tt) and their 6 fF wire
CWLENB  wlenb   0       20f

* ============================================================================
* Column groups
* ============================================================================
* Column 0 of each group is the one that A[1:0] = 0 selects, with its 16 cells.
* The other three columns keep their precharge and wire, since their cells sit
* behind a pass gate that is off.

.subckt trim_column BL BLB PRE_B VDD VSS
XC0  BL BLB VSS Q0  QB0  VDD VSS bitcell
XC1  BL BLB VSS Q1  QB1  VDD VSS bitcell
XC2  BL BLB VSS Q2  QB2  VDD VSS bitcell
XC3  BL BLB VSS Q3  QB3  VDD VSS bitcell
XC4  BL BLB VSS Q4  QB4  VDD VSS bitcell
XC5  BL BLB VSS Q5  QB5  VDD VSS bitcell
XC6  BL BLB VSS Q6  QB6  VDD VSS bitcell
XC7  BL BLB VSS Q7  QB7  VDD VSS bitcell
XC8  BL BLB VSS Q8  QB8  VDD VSS bitcell
XC9  BL BLB VSS Q9  QB9  VDD VSS bitcell
XC10 BL BLB VSS Q10 QB10 VDD VSS bitcell
XC11 BL BLB VSS Q11 QB11 VDD VSS bitcell
XC12 BL BLB VSS Q12 QB12 VDD VSS bitcell
XC13 BL BLB VSS Q13 QB13 VDD VSS bitcell
XC14 BL BLB VSS Q14 QB14 VDD VSS bitcell
XC15 BL BLB VSS Q15 QB15 VDD VSS bitcell
XPRE BL BLB PRE_B VDD precharge

* bitline wire estimates
CBL  BL  VSS 10f
CBLB BLB VSS 10f

* alternate data down the column, so no cell starts at its switching point
.ic v(Q0)=0 v(QB0)={vdd}
.ic v(Q1)={vdd} v(QB1)=0
.ic v(Q2)=0 v(QB2)={vdd}
.ic v(Q3)={vdd} v(QB3)=0
.ic v(Q4)=0 v(QB4)={vdd}
.ic v(Q5)={vdd} v(QB5)=0
.ic v(Q6)=0 v(QB6)={vdd}
.ic v(Q7)={vdd} v(QB7)=0
.ic v(Q8)=0 v(QB8)={vdd}
.ic v(Q9)={vdd} v(QB9)=0
.ic v(Q10)=0 v(QB10)={vdd}
.ic v(Q11)={vdd} v(QB11)=0
.ic v(Q12)=0 v(QB12)={vdd}
.ic v(Q13)={vdd} v(QB13)=0
.ic v(Q14)=0 v(QB14)={vdd}
.ic v(Q15)={vdd} v(QB15)=0
.ends

.subckt trim_spare_column BL BLB PRE_B VDD VSS
XPRE BL BLB PRE_B VDD precharge

* bitline wire estimates
CBL  BL  VSS 10f
CBLB BLB VSS 10f
.ends

* The split comes from a source stepping a small capacitor on one bitline
* after precharge releases, and returns while precharge is on again.
.subckt trim_split BL a1=0 a2=0 a3=0 a4=0
VSTEP DRIVE 0 PWL(0 0
+ {tfirst+0*tclk+tstep} 0 {tfirst+0*tclk+tstep+tedge} {-a1}
+ {tfirst+0*tclk+tback} {-a1} {tfirst+0*tclk+tback+1n} 0
+ {tfirst+1*tclk+tstep} 0 {tfirst+1*tclk+tstep+tedge} {-a2}
+ {tfirst+1*tclk+tback} {-a2} {tfirst+1*tclk+tback+1n} 0
+ {tfirst+2*tclk+tstep} 0 {tfirst+2*tclk+tstep+tedge} {-a3}
+ {tfirst+2*tclk+tback} {-a3} {tfirst+2*tclk+tback+1n} 0
+ {tfirst+3*tclk+tstep} 0 {tfirst+3*tclk+tstep+tedge} {-a4}
+ {tfirst+3*tclk+tback} {-a4} {tfirst+3*tclk+tback+1n} 0)
CCPL DRIVE BL {ccpl}
.ends

.subckt trim_group RSB0 RSB1 RSB2 RSB3 WS0 WS1 WS2 WS3 D SA SAB PRE_B VDD VSS
+ s1=0 s2=0 s3=0 s4=0
XCOL0 BL0 BLB0 PRE_B VDD VSS trim_column
XCOL1 BL1 BLB1 PRE_B VDD VSS trim_spare_column
XCOL2 BL2 BLB2 PRE_B VDD VSS trim_spare_column
XCOL3 BL3 BLB3 PRE_B VDD VSS trim_spare_column
XMUX  BL0 BLB0 BL1 BLB1 BL2 BLB2 BL3 BLB3 RSB0 RSB1 RSB2 RSB3 WS0 WS1 WS2 WS3
+     D SA SAB VDD VSS column_mux
XSPA  BL0  trim_split a1={max(-s1,0)} a2={max(-s2,0)} a3={max(-s3,0)} a4={max(-s4,0)}
XSPB  BLB0 trim_split a1={max(s1,0)} a2={max(s2,0)} a3={max(s3,0)} a4={max(s4,0)}

* multiplexed bitline to amplifier input
CSA   SA  VSS 3f
CSAB  SAB VSS 3f
.ends

XG0 rsb0 rsb1 rsb2 rsb3 ws0 ws1 ws2 ws3 wd0 sa0 sab0 pre_b vdd 0 trim_group
+   s1={r1s0} s2={r2s0} s3={r3s0} s4={r4s0}
XG1 rsb0 rsb1 rsb2 rsb3 ws0 ws1 ws2 ws3 wd1 sa1 sab1 pre_b vdd 0 trim_group
+   s1={r1s1} s2={r2s1} s3={r3s1} s4={r4s1}
XG2 rsb0 rsb1 rsb2 rsb3 ws0 ws1 ws2 ws3 wd2 sa2 sab2 pre_b vdd 0 trim_group
+   s1={r1s2} s2={r2s2} s3={r3s2} s4={r4s2}
XG3 rsb0 rsb1 rsb2 rsb3 ws0 ws1 ws2 ws3 wd3 sa3 sab3 pre_b vdd 0 trim_group
+   s1={r1s3} s2={r2s3} s3={r3s3} s4={r4s3}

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
* Static trim pins
* ============================================================================
VT0   tpin0  0 {vdd*(floor(abs(code0)/1) - 2*floor(abs(code0)/2))}
VT1   tpin1  0 {vdd*(floor(abs(code0)/2) - 2*floor(abs(code0)/4))}
VT2   tpin2  0 {vdd*(floor(abs(code0)/4) - 2*floor(abs(code0)/8))}
VT3   tpin3  0 {vdd*(code0 > 0)}
VT4   tpin4  0 {vdd*(floor(abs(code1)/1) - 2*floor(abs(code1)/2))}
VT5   tpin5  0 {vdd*(floor(abs(code1)/2) - 2*floor(abs(code1)/4))}
VT6   tpin6  0 {vdd*(floor(abs(code1)/4) - 2*floor(abs(code1)/8))}
VT7   tpin7  0 {vdd*(code1 > 0)}
VT8   tpin8  0 {vdd*(floor(abs(code2)/1) - 2*floor(abs(code2)/2))}
VT9   tpin9  0 {vdd*(floor(abs(code2)/2) - 2*floor(abs(code2)/4))}
VT10  tpin10 0 {vdd*(floor(abs(code2)/4) - 2*floor(abs(code2)/8))}
VT11  tpin11 0 {vdd*(code2 > 0)}
VT12  tpin12 0 {vdd*(floor(abs(code3)/1) - 2*floor(abs(code3)/2))}
VT13  tpin13 0 {vdd*(floor(abs(code3)/2) - 2*floor(abs(code3)/4))}
VT14  tpin14 0 {vdd*(floor(abs(code3)/4) - 2*floor(abs(code3)/8))}
VT15  tpin15 0 {vdd*(code3 > 0)}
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

.save v(sae) v(sa0) v(sab0) v(sa1) v(sab1) v(sa2) v(sab2) v(sa3) v(sab3)
+     v(q0) v(q1) v(q2) v(q3)

.csparam vlevel = {vdd}
.csparam limit  = {window}
.csparam count  = {steps}
.csparam largest = {tmax}
.csparam mid0   = {code0*guess}
.csparam mid1   = {code1*guess}
.csparam mid2   = {code2*guess}
.csparam mid3   = {code3*guess}

.control
set noaskquit
setplot const

* ============================================================================
* Bisection on the split
* ============================================================================
* Each run holds four reads: a read forced to 0, the judged read A, a read
* forced to 1 and the judged read B, so A follows Q = 0 and B Q = 1. The first
* run's forced reads calibrate the coupling.
* The split is taken as SAE passes a tenth of VDD, before the tail conducts.
* At half of VDD the kickback of the deciding latch has already moved it by
* several mV, in the direction of the decision, so it is not monotonic in the
* source step.

let half     = vlevel / 2
let early    = vlevel / 10
let force    = 2
let ratio    = vector(4) * 0 + 0.08
let centre   = vector(4) * 0
let centre[0] = mid0
let centre[1] = mid1
let centre[2] = mid2
let centre[3] = mid3
let split1   = vector(4) * 0
let split2   = vector(4) * 0
let split3   = vector(4) * 0
let split4   = vector(4) * 0
let high1    = vector(4) * 0
let high2    = vector(4) * 0
let high3    = vector(4) * 0
let high4    = vector(4) * 0

let i = 0
while i lt 4
  let a = -force
  alterparam r1s$&i = $&a
  alterparam r3s$&i = $&force
  let i = i + 1
end

let low_a        = centre - limit
let high_a       = centre + limit
let low_b        = low_a
let high_b       = high_a
let split_low_a  = low_a
let split_high_a = high_a
let split_low_b  = low_b
let split_high_b = high_b
let zeros_a = vector(4) * 0
let ones_a  = vector(4) * 0
let zeros_b = vector(4) * 0
let ones_b  = vector(4) * 0

let iteration = 0
while iteration lt count
  let mid_a = (low_a + high_a) / 2
  let mid_b = (low_b + high_b) / 2
  let i = 0
  while i lt 4
    let a = mid_a[i] / ratio[i]
    let b = mid_b[i] / ratio[i]
    alterparam r2s$&i = $&a
    alterparam r4s$&i = $&b
    let i = i + 1
  end
  reset
  tran 0.5n 45n 0 $&largest
  let split_now0 = v(sa0) - v(sab0)
  let split_now1 = v(sa1) - v(sab1)
  let split_now2 = v(sa2) - v(sab2)
  let split_now3 = v(sa3) - v(sab3)
  meas tran sp1a0 find split_now0 when v(sae)=$&early rise=1
  meas tran sp1a1 find split_now1 when v(sae)=$&early rise=1
  meas tran sp1a2 find split_now2 when v(sae)=$&early rise=1
  meas tran sp1a3 find split_now3 when v(sae)=$&early rise=1
  meas tran sp2a0 find split_now0 when v(sae)=$&early rise=2
  meas tran sp2a1 find split_now1 when v(sae)=$&early rise=2
  meas tran sp2a2 find split_now2 when v(sae)=$&early rise=2
  meas tran sp2a3 find split_now3 when v(sae)=$&early rise=2
  meas tran sp3a0 find split_now0 when v(sae)=$&early rise=3
  meas tran sp3a1 find split_now1 when v(sae)=$&early rise=3
  meas tran sp3a2 find split_now2 when v(sae)=$&early rise=3
  meas tran sp3a3 find split_now3 when v(sae)=$&early rise=3
  meas tran sp4a0 find split_now0 when v(sae)=$&early rise=4
  meas tran sp4a1 find split_now1 when v(sae)=$&early rise=4
  meas tran sp4a2 find split_now2 when v(sae)=$&early rise=4
  meas tran sp4a3 find split_now3 when v(sae)=$&early rise=4
  meas tran q1a0 find v(q0) at={2n+6.5n}
  meas tran q1a1 find v(q1) at={2n+6.5n}
  meas tran q1a2 find v(q2) at={2n+6.5n}
  meas tran q1a3 find v(q3) at={2n+6.5n}
  meas tran q2a0 find v(q0) at={14n+6.5n}
  meas tran q2a1 find v(q1) at={14n+6.5n}
  meas tran q2a2 find v(q2) at={14n+6.5n}
  meas tran q2a3 find v(q3) at={14n+6.5n}
  meas tran q3a0 find v(q0) at={26n+6.5n}
  meas tran q3a1 find v(q1) at={26n+6.5n}
  meas tran q3a2 find v(q2) at={26n+6.5n}
  meas tran q3a3 find v(q3) at={26n+6.5n}
  meas tran q4a0 find v(q0) at={38n+6.5n}
  meas tran q4a1 find v(q1) at={38n+6.5n}
  meas tran q4a2 find v(q2) at={38n+6.5n}
  meas tran q4a3 find v(q3) at={38n+6.5n}

  set last = $curplot
  setplot const
  let split1[0] = {$last}.sp1a0
  let split1[1] = {$last}.sp1a1
  let split1[2] = {$last}.sp1a2
  let split1[3] = {$last}.sp1a3
  let split2[0] = {$last}.sp2a0
  let split2[1] = {$last}.sp2a1
  let split2[2] = {$last}.sp2a2
  let split2[3] = {$last}.sp2a3
  let split3[0] = {$last}.sp3a0
  let split3[1] = {$last}.sp3a1
  let split3[2] = {$last}.sp3a2
  let split3[3] = {$last}.sp3a3
  let split4[0] = {$last}.sp4a0
  let split4[1] = {$last}.sp4a1
  let split4[2] = {$last}.sp4a2
  let split4[3] = {$last}.sp4a3
  let high1[0] = {$last}.q1a0 gt half
  let high1[1] = {$last}.q1a1 gt half
  let high1[2] = {$last}.q1a2 gt half
  let high1[3] = {$last}.q1a3 gt half
  let high2[0] = {$last}.q2a0 gt half
  let high2[1] = {$last}.q2a1 gt half
  let high2[2] = {$last}.q2a2 gt half
  let high2[3] = {$last}.q2a3 gt half
  let high3[0] = {$last}.q3a0 gt half
  let high3[1] = {$last}.q3a1 gt half
  let high3[2] = {$last}.q3a2 gt half
  let high3[3] = {$last}.q3a3 gt half
  let high4[0] = {$last}.q4a0 gt half
  let high4[1] = {$last}.q4a1 gt half
  let high4[2] = {$last}.q4a2 gt half
  let high4[3] = {$last}.q4a3 gt half
  destroy $last

  if (vecmax(high1) gt 0) | (vecmin(high3) lt 1)
    echo "Error: a forced read did not set the previous Q"
  end
  if iteration eq 0
    let ratio = (split3 - split1) / (2 * force)
  end

* The bounds take the measured split, not the one asked. The first run asks
* with a guessed coupling, and a toggle between its asked and measured split
* was otherwise never bracketed (6.6 mV wide at code 7, ss).
  let high_a       = high2 * split2 + (1 - high2) * high_a
  let low_a        = high2 * low_a + (1 - high2) * split2
  let split_high_a = high2 * split2 + (1 - high2) * split_high_a
  let split_low_a  = high2 * split_low_a + (1 - high2) * split2
  let ones_a       = ones_a + high2
  let zeros_a      = zeros_a + 1 - high2
  let high_b       = high4 * split4 + (1 - high4) * high_b
  let low_b        = high4 * low_b + (1 - high4) * split4
  let split_high_b = high4 * split4 + (1 - high4) * split_high_b
  let split_low_b  = high4 * split_low_b + (1 - high4) * split4
  let ones_b       = ones_b + high4
  let zeros_b      = zeros_b + 1 - high4
  let iteration = iteration + 1
end

* A bisection that never read both values has no toggle inside its window.
if (vecmin(ones_a) eq 0) | (vecmin(zeros_a) eq 0) | (vecmin(ones_b) eq 0) | (vecmin(zeros_b) eq 0)
  echo "Error: a bisection did not bracket a toggle within its window"
end

* ============================================================================
* Figures
* ============================================================================
* toggle_mv is the mean of reads A and B, and hysteresis_mv is B minus A.

let i = 0
while i lt 4
  let toggle_a   = 500 * (split_low_a[i] + split_high_a[i])
  let toggle_b   = 500 * (split_low_b[i] + split_high_b[i])
  let toggle     = (toggle_a + toggle_b) / 2
  let hysteresis = toggle_b - toggle_a
  echo "toggle_mv_$&i = $&toggle"
  echo "toggle_a_mv_$&i = $&toggle_a"
  echo "toggle_b_mv_$&i = $&toggle_b"
  echo "hysteresis_mv_$&i = $&hysteresis"
  let i = i + 1
end
let width = 1000 * max(vecmax(split_high_a - split_low_a), vecmax(split_high_b - split_low_b))
echo "bracket_mv = $&width"
let ratio_mv = 1000 * ratio
echo "coupling_mv_per_v = $&ratio_mv"
rusage
quit
.endc

.end
