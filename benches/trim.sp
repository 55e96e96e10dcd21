gamsram trim search and sense-amplifier offset
* ----------------------------------------------------------------------------
* trim.sp    trim search and trimmed offset on the read path
* ----------------------------------------------------------------------------

.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* ============================================================================
* Parameters
* ============================================================================
* r<k>s<i> is the split asked of amplifier i in read k, as the volts that the
* coupling source steps (positive lowers BLB, so SA > SAB). c<n> is CODE[n].

* tstep falls after PRE_B and EQB release (0.7 ns at ss) and well before SAE
* (2.7 ns). tback lies in the precharge phase. ccpl gives about 220 mV of split
* for the 2 V step of a forced read. search_mv adds a fixed split to every
* search read.
.param tfirst    = 2n
.param tclk      = 12n
.param thigh     = 8n
.param tedge     = 100p
.param tstep     = 1.2n
.param tback     = 9.5n
.param ccpl      = 4f
.param start     = 0
.param tidle     = 1
.param search_mv = 0

.param r1s0=0 r1s1=0 r1s2=0 r1s3=0
.param r2s0=0 r2s1=0 r2s2=0 r2s3=0
.param r3s0=0 r3s1=0 r3s2=0 r3s3=0
.param r4s0=0 r4s1=0 r4s2=0 r4s3=0
.param r5s0=0 r5s1=0 r5s2=0 r5s3=0
.param r6s0=0 r6s1=0 r6s2=0 r6s3=0
.param c0=0 c1=0 c2=0 c3=0 c4=0 c5=0 c6=0 c7=0
.param c8=0 c9=0 c10=0 c11=0 c12=0 c13=0 c14=0 c15=0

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
VCEN    cen_in  0       PWL(0 0 {tidle} 0 {tidle+tedge} {vdd})
XBCEN   cen_in  0 0 vbench vbench cen  sky130_fd_sc_hd__buf_2
XBA0    0       0 0 vbench vbench a0   sky130_fd_sc_hd__buf_2
XBA1    0       0 0 vbench vbench a1   sky130_fd_sc_hd__buf_2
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
+       ra2 ra3 ra4 ra5 wlen pre_b eqb sae rsb0 rsb1 rsb2 rsb3 ws0 ws1 ws2 ws3
+       wd0 wd1 wd2 wd3 vdd 0 timing_control

* WLEN load, the decoder's 16 NAND3 inputs and their wire
CWLEN   wlen    0       20f

* SAE wire to the four amplifiers
CSAE    sae     0       8f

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
.subckt trim_split BL a1=0 a2=0 a3=0 a4=0 a5=0 a6=0
VSTEP DRIVE 0 PWL(0 0
+ {tfirst+0*tclk+tstep} 0 {tfirst+0*tclk+tstep+tedge} {-a1}
+ {tfirst+0*tclk+tback} {-a1} {tfirst+0*tclk+tback+1n} 0
+ {tfirst+1*tclk+tstep} 0 {tfirst+1*tclk+tstep+tedge} {-a2}
+ {tfirst+1*tclk+tback} {-a2} {tfirst+1*tclk+tback+1n} 0
+ {tfirst+2*tclk+tstep} 0 {tfirst+2*tclk+tstep+tedge} {-a3}
+ {tfirst+2*tclk+tback} {-a3} {tfirst+2*tclk+tback+1n} 0
+ {tfirst+3*tclk+tstep} 0 {tfirst+3*tclk+tstep+tedge} {-a4}
+ {tfirst+3*tclk+tback} {-a4} {tfirst+3*tclk+tback+1n} 0
+ {tfirst+4*tclk+tstep} 0 {tfirst+4*tclk+tstep+tedge} {-a5}
+ {tfirst+4*tclk+tback} {-a5} {tfirst+4*tclk+tback+1n} 0
+ {tfirst+5*tclk+tstep} 0 {tfirst+5*tclk+tstep+tedge} {-a6}
+ {tfirst+5*tclk+tback} {-a6} {tfirst+5*tclk+tback+1n} 0)
CCPL DRIVE BL {ccpl}
.ends

.subckt trim_group RSB0 RSB1 RSB2 RSB3 WS0 WS1 WS2 WS3 D SA SAB PRE_B VDD VSS
+ s1=0 s2=0 s3=0 s4=0 s5=0 s6=0
XCOL0 BL0 BLB0 PRE_B VDD VSS trim_column
XCOL1 BL1 BLB1 PRE_B VDD VSS trim_spare_column
XCOL2 BL2 BLB2 PRE_B VDD VSS trim_spare_column
XCOL3 BL3 BLB3 PRE_B VDD VSS trim_spare_column
XMUX  BL0 BLB0 BL1 BLB1 BL2 BLB2 BL3 BLB3 RSB0 RSB1 RSB2 RSB3 WS0 WS1 WS2 WS3
+     D SA SAB VDD VSS column_mux
XSPA  BL0  trim_split a1={max(-s1,0)} a2={max(-s2,0)} a3={max(-s3,0)}
+                     a4={max(-s4,0)} a5={max(-s5,0)} a6={max(-s6,0)}
XSPB  BLB0 trim_split a1={max(s1,0)} a2={max(s2,0)} a3={max(s3,0)}
+                     a4={max(s4,0)} a5={max(s5,0)} a6={max(s6,0)}

* multiplexed bitline to amplifier input
CSA   SA  VSS 3f
CSAB  SAB VSS 3f
.ends

XG0 rsb0 rsb1 rsb2 rsb3 ws0 ws1 ws2 ws3 wd0 sa0 sab0 pre_b vdd 0 trim_group
+   s1={r1s0} s2={r2s0} s3={r3s0} s4={r4s0} s5={r5s0} s6={r6s0}
XG1 rsb0 rsb1 rsb2 rsb3 ws0 ws1 ws2 ws3 wd1 sa1 sab1 pre_b vdd 0 trim_group
+   s1={r1s1} s2={r2s1} s3={r3s1} s4={r4s1} s5={r5s1} s6={r6s1}
XG2 rsb0 rsb1 rsb2 rsb3 ws0 ws1 ws2 ws3 wd2 sa2 sab2 pre_b vdd 0 trim_group
+   s1={r1s2} s2={r2s2} s3={r3s2} s4={r4s2} s5={r5s2} s6={r6s2}
XG3 rsb0 rsb1 rsb2 rsb3 ws0 ws1 ws2 ws3 wd3 sa3 sab3 pre_b vdd 0 trim_group
+   s1={r1s3} s2={r2s3} s3={r3s3} s4={r4s3} s5={r5s3} s6={r6s3}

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
* Every output is low under reset, and CODE rises only after 1 ns. The
* co-simulation library keeps its last outputs across a reset of ngspice and
* reports only changes, so an output high at both ends would stay low here.

VRST    rst_in   0 PWL(0 0 1.5n 0 {1.5n+tedge} {vdd})
VSTART  start_in 0 PWL(0 0 1.5n 0 {1.5n+tedge} {start*vdd}
+                      {tfirst+tclk/2} {start*vdd} {tfirst+tclk/2+tedge} 0)

.subckt trim_code_bit OUT level=0
VBIT OUT 0 PWL(0 0 1n 0 {1n+tedge} {level*vdd})
.ends
XCD0  code0  trim_code_bit level={c0}
XCD1  code1  trim_code_bit level={c1}
XCD2  code2  trim_code_bit level={c2}
XCD3  code3  trim_code_bit level={c3}
XCD4  code4  trim_code_bit level={c4}
XCD5  code5  trim_code_bit level={c5}
XCD6  code6  trim_code_bit level={c6}
XCD7  code7  trim_code_bit level={c7}
XCD8  code8  trim_code_bit level={c8}
XCD9  code9  trim_code_bit level={c9}
XCD10 code10 trim_code_bit level={c10}
XCD11 code11 trim_code_bit level={c11}
XCD12 code12 trim_code_bit level={c12}
XCD13 code13 trim_code_bit level={c13}
XCD14 code14 trim_code_bit level={c14}
XCD15 code15 trim_code_bit level={c15}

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

.csparam vlevel       = {vdd}
.csparam search_split = {search_mv*1m}
.csparam thold        = {tfirst+5*tclk+6n}
.csparam tserial      = {tfirst+6*tclk+6n}
.csparam tperiod      = {tclk}
.csparam tsearch      = {tfirst+22*tclk}
.csparam tcen         = {tfirst+5*tclk+5n}

.control
set noaskquit
setplot const

* ============================================================================
* Sequence
* ============================================================================
* Pass 0 finds the toggle split at code zero, pass 1 runs the search, pass 2
* finds the toggle split at the searched code and pass 3 at one unit further.
* A bisection run holds four reads: a read forced to 0, the judged read A, a
* read forced to 1 and the judged read B, so A follows Q = 0 and B Q = 1.
* Pass 0 comes first because its first forced reads calibrate the coupling,
* which sets the split of the search reads when search_mv is not zero.

let half     = vlevel / 2
let force    = 2
let ratio    = vector(4) * 0 + 0.08
let weight   = 2 ^ vector(4)
let searched = vector(4) * 0
let stepped  = vector(4) * 0
let toggle_a = vector(12) * 0
let toggle_b = vector(12) * 0
let split1   = vector(4) * 0
let split2   = vector(4) * 0
let split3   = vector(4) * 0
let split4   = vector(4) * 0
let high1    = vector(4) * 0
let high2    = vector(4) * 0
let high3    = vector(4) * 0
let high4    = vector(4) * 0

let pass = 0
while pass lt 4

  if pass eq 1
* ============================================================================
* Search
* ============================================================================
* The final code shows on TRIM in the cycle after the last decision, and is
* then shifted out MSB first. The tester's copy is the serial one.
    let i = 0
    while i lt 4
      let a = search_split / ratio[i]
      alterparam r1s$&i = $&a
      alterparam r2s$&i = $&a
      alterparam r3s$&i = $&a
      alterparam r4s$&i = $&a
      alterparam r5s$&i = $&a
      alterparam r6s$&i = $&a
      let i = i + 1
    end
    let n = 0
    while n lt 16
      alterparam c$&n = 0
      let n = n + 1
    end
    alterparam start = 1
    alterparam tidle = $&tcen
    reset
    tran 0.5n $&tsearch

    let held0 = (v(trim0) + 2 * v(trim1) + 4 * v(trim2) + 8 * v(trim3)) / vlevel
    let held1 = (v(trim4) + 2 * v(trim5) + 4 * v(trim6) + 8 * v(trim7)) / vlevel
    let held2 = (v(trim8) + 2 * v(trim9) + 4 * v(trim10) + 8 * v(trim11)) / vlevel
    let held3 = (v(trim12) + 2 * v(trim13) + 4 * v(trim14) + 8 * v(trim15)) / vlevel
    meas tran hold0 find held0 at=$&thold
    meas tran hold1 find held1 at=$&thold
    meas tran hold2 find held2 at=$&thold
    meas tran hold3 find held3 at=$&thold
    meas tran tmhold find v(tm) at=$&thold
    let heldword = floor(hold0 + 0.5) + 16 * floor(hold1 + 0.5)
    let heldword = heldword + 256 * floor(hold2 + 0.5) + 4096 * floor(hold3 + 0.5)

    let word = 0
    let shifted = 0
    let j = 0
    while j lt 16
      let sample_time = tserial + j * tperiod
      meas tran serialbit find v(serial) at=$&sample_time
      meas tran shiftbit find v(shift) at=$&sample_time
      let word = 2 * word + (serialbit gt half)
      let shifted = shifted + (shiftbit gt half)
      let j = j + 1
    end
    if tmhold lt half
      echo "Error: the search had ended before the hold cycle"
    end
    if shifted ne 16
      echo "Error: SHIFT was low during the code shift"
    end
    if word ne heldword
      echo "Error: the shifted code differs from the code on TRIM"
    end
    echo "search_word = $&word"

    set last = $curplot
    setplot const
    let word = {$last}.word
    destroy $last
    let i = 0
    while i lt 4
      let searched[i] = floor(word / 16 ^ i) - 16 * floor(word / 16 ^ (i + 1))
      let i = i + 1
    end

    alterparam start = 0
    alterparam tidle = 1
    let i = 0
    while i lt 4
      alterparam r5s$&i = 0
      alterparam r6s$&i = 0
      let i = i + 1
    end

  else
* ============================================================================
* Toggle split by bisection
* ============================================================================
    let nibble = vector(4) * 0
    if pass eq 2
      let nibble = searched
    end
    if pass eq 3
      let nibble = stepped
    end
    let n = 0
    while n lt 16
      let amp = floor(n / 4)
      let level = floor(nibble[amp] / weight[n - 4 * amp])
      let level = level - 2 * floor(level / 2)
      alterparam c$&n = $&level
      let n = n + 1
    end
    let i = 0
    while i lt 4
      let a = -force
      alterparam r1s$&i = $&a
      alterparam r3s$&i = $&force
      let i = i + 1
    end

    let limit = 0.024
    let steps = 6
    if pass eq 0
      let limit = 0.04
      let steps = 7
    end
    let low_a       = vector(4) * 0 - limit
    let high_a      = vector(4) * 0 + limit
    let low_b       = low_a
    let high_b      = high_a
    let split_low_a  = low_a
    let split_high_a = high_a
    let split_low_b  = low_b
    let split_high_b = high_b
    let zeros_a = vector(4) * 0
    let ones_a  = vector(4) * 0
    let zeros_b = vector(4) * 0
    let ones_b  = vector(4) * 0

    let iteration = 0
    while iteration lt steps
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
      tran 0.5n 45n
      let split_now0 = v(sa0) - v(sab0)
      let split_now1 = v(sa1) - v(sab1)
      let split_now2 = v(sa2) - v(sab2)
      let split_now3 = v(sa3) - v(sab3)
      meas tran sp1a0 find split_now0 when v(sae)=$&half rise=1
      meas tran sp1a1 find split_now1 when v(sae)=$&half rise=1
      meas tran sp1a2 find split_now2 when v(sae)=$&half rise=1
      meas tran sp1a3 find split_now3 when v(sae)=$&half rise=1
      meas tran sp2a0 find split_now0 when v(sae)=$&half rise=2
      meas tran sp2a1 find split_now1 when v(sae)=$&half rise=2
      meas tran sp2a2 find split_now2 when v(sae)=$&half rise=2
      meas tran sp2a3 find split_now3 when v(sae)=$&half rise=2
      meas tran sp3a0 find split_now0 when v(sae)=$&half rise=3
      meas tran sp3a1 find split_now1 when v(sae)=$&half rise=3
      meas tran sp3a2 find split_now2 when v(sae)=$&half rise=3
      meas tran sp3a3 find split_now3 when v(sae)=$&half rise=3
      meas tran sp4a0 find split_now0 when v(sae)=$&half rise=4
      meas tran sp4a1 find split_now1 when v(sae)=$&half rise=4
      meas tran sp4a2 find split_now2 when v(sae)=$&half rise=4
      meas tran sp4a3 find split_now3 when v(sae)=$&half rise=4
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
      if (pass eq 0) & (iteration eq 0)
        let ratio = (split3 - split1) / (2 * force)
      end

      let high_a       = high2 * mid_a + (1 - high2) * high_a
      let low_a        = high2 * low_a + (1 - high2) * mid_a
      let split_high_a = high2 * split2 + (1 - high2) * split_high_a
      let split_low_a  = high2 * split_low_a + (1 - high2) * split2
      let ones_a       = ones_a + high2
      let zeros_a      = zeros_a + 1 - high2
      let high_b       = high4 * mid_b + (1 - high4) * high_b
      let low_b        = high4 * low_b + (1 - high4) * mid_b
      let split_high_b = high4 * split4 + (1 - high4) * split_high_b
      let split_low_b  = high4 * split_low_b + (1 - high4) * split4
      let ones_b       = ones_b + high4
      let zeros_b      = zeros_b + 1 - high4
      let iteration = iteration + 1
    end

* A bisection that never read both values has no toggle inside its range.
    if (vecmin(ones_a) eq 0) | (vecmin(zeros_a) eq 0) | (vecmin(ones_b) eq 0) | (vecmin(zeros_b) eq 0)
      echo "Error: a bisection did not bracket a toggle within $&limit V"
    end
    let slot = 0
    if pass gt 0
      let slot = pass - 1
    end
    let i = 0
    while i lt 4
      let toggle_a[4 * slot + i] = (split_low_a[i] + split_high_a[i]) / 2
      let toggle_b[4 * slot + i] = (split_low_b[i] + split_high_b[i]) / 2
      let i = i + 1
    end

* one unit further, or one back at full magnitude
    if pass eq 2
      let magnitude = searched - 8 * floor(searched / 8)
      let stepped = searched + 1 - 2 * (magnitude eq 7)
    end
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
  let further   = stepped[i] - 8 * floor(stepped[i] / 8)
  let zero_code = 500 * (toggle_a[i] + toggle_b[i])
  let trimmed_a = 1000 * toggle_a[4 + i]
  let trimmed_b = 1000 * toggle_b[4 + i]
  let worst     = trimmed_a
  if abs(trimmed_b) gt abs(trimmed_a)
    let worst = trimmed_b
  end
  let moved    = 500 * (toggle_a[8 + i] + toggle_b[8 + i]) - (trimmed_a + trimmed_b) / 2
  let step_mv  = moved / ((further - magnitude) * (2 * sign_bit - 1))
  let previous = trimmed_b - trimmed_a
  let code     = searched[i]
  echo "code = $&code"
  echo "trim_units = $&units"
  echo "offset_mv = $&worst"
  echo "previous_q_shift_mv = $&previous"
  echo "step_mv = $&step_mv"
  echo "offset_zero_code_mv = $&zero_code"
  if i eq 0
    echo "offset_untrimmed_mv = $&zero_code"
  end
  let i = i + 1
end
let ratio_mv = 1000 * ratio
echo "coupling_mv_per_v = $&ratio_mv"
rusage
quit
.endc

.end
