gamsram sense bank delay from SAE to Q
* ----------------------------------------------------------------------------
* sense.sp    sense delay of the bank, 50 mV split of either sign
* ----------------------------------------------------------------------------

.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* ============================================================================
* Supply, equalize and sense enable
* ============================================================================
* Four reads of 6 ns each. Reads 1 and 3 are forced with 250 mV to set the
* previous Q, reads 2 and 4 carry the 50 mV split that is timed.
VDD     vdd     0       {vdd}
VEQ     eq_in   0       PULSE(0 {vdd} 1n 100p 100p 3.9n 6n)
VSE     se_in   0       PULSE(0 {vdd} 2.8n 100p 100p 2.1n 6n)
XBEQ    eq_in   0 0 vdd vdd eqb sky130_fd_sc_hd__buf_2
XBSE    se_in   0 0 vdd vdd sae sky130_fd_sc_hd__buf_2

* ============================================================================
* Inputs through the bitline impedance
* ============================================================================
* Each side of a pair steps down from VDD after EQB releases and returns in
* the next equalize phase. The 3 kOhm and 30 fF stand for the selected
* bitline with its cells, the 1 kOhm and 3 fF for the mux gate and its wire.
* Amplifiers 0 and 2 read 1 and then 0, amplifiers 1 and 3 the reverse.

.subckt sense_input SA BL_STEP=0 VDD_LEVEL=1.8
+ s1=0 s2=0 s3=0 s4=0
VSTEP SRC 0 PWL(0 {VDD_LEVEL}
+ 1.2n {VDD_LEVEL}  1.3n {VDD_LEVEL-s1} 5.2n {VDD_LEVEL-s1}
+ 5.3n {VDD_LEVEL}  7.2n {VDD_LEVEL}    7.3n {VDD_LEVEL-s2}
+ 11.2n {VDD_LEVEL-s2} 11.3n {VDD_LEVEL}
+ 13.2n {VDD_LEVEL} 13.3n {VDD_LEVEL-s3} 17.2n {VDD_LEVEL-s3}
+ 17.3n {VDD_LEVEL} 19.2n {VDD_LEVEL}   19.3n {VDD_LEVEL-s4}
+ 23.2n {VDD_LEVEL-s4} 23.3n {VDD_LEVEL})
R1    SRC BL  3k
C1    BL  0   30f
R2    BL  SA  1k
C2    SA  0   3f
.ends

.param forced = 0.25
.param judged = 0.05

* read 1 forces 0, read 2 judges +50 mV, read 3 forces 1, read 4 judges -50 mV
XIA0  sa0  sense_input VDD_LEVEL={vdd} s1={forced} s2=0        s3=0        s4={judged}
XIB0  sab0 sense_input VDD_LEVEL={vdd} s1=0        s2={judged} s3={forced} s4=0
XIA2  sa2  sense_input VDD_LEVEL={vdd} s1={forced} s2=0        s3=0        s4={judged}
XIB2  sab2 sense_input VDD_LEVEL={vdd} s1=0        s2={judged} s3={forced} s4=0

* the reverse on amplifiers 1 and 3
XIA1  sa1  sense_input VDD_LEVEL={vdd} s1=0        s2={judged} s3={forced} s4=0
XIB1  sab1 sense_input VDD_LEVEL={vdd} s1={forced} s2=0        s3=0        s4={judged}
XIA3  sa3  sense_input VDD_LEVEL={vdd} s1=0        s2={judged} s3={forced} s4=0
XIB3  sab3 sense_input VDD_LEVEL={vdd} s1={forced} s2=0        s3=0        s4={judged}

* ============================================================================
* Bank and its load
* ============================================================================
* Trim code zero on every amplifier
XBANK   sa0 sab0 sa1 sab1 sa2 sab2 sa3 sab3 sae eqb
+       0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+       q0 q1 q2 q3 vdd 0 sense_bank

XL0     q0      0 0 vdd vdd ql0 sky130_fd_sc_hd__inv_2
XL1     q1      0 0 vdd vdd ql1 sky130_fd_sc_hd__inv_2
XL2     q2      0 0 vdd vdd ql2 sky130_fd_sc_hd__inv_2
XL3     q3      0 0 vdd vdd ql3 sky130_fd_sc_hd__inv_2
CQ0     q0      0       5f
CQ1     q1      0       5f
CQ2     q2      0       5f
CQ3     q3      0       5f

.save v(vdd) v(sae) v(q0) v(q1) v(q2) v(q3)
.tran 20p 24n

.control
set noaskquit
run
meas tran supply find v(vdd) at=1n
let half = supply / 2

* ============================================================================
* Delays
* ============================================================================
* The SAE rises after 6 and 18 ns are the timed reads. Each Q must cross in
* each of them, so a missing edge fails its measure.
meas tran q0_rise trig v(sae) val=$&half rise=1 td=6n targ v(q0) val=$&half rise=1 td=6n
meas tran q2_rise trig v(sae) val=$&half rise=1 td=6n targ v(q2) val=$&half rise=1 td=6n
meas tran q1_fall trig v(sae) val=$&half rise=1 td=6n targ v(q1) val=$&half fall=1 td=6n
meas tran q3_fall trig v(sae) val=$&half rise=1 td=6n targ v(q3) val=$&half fall=1 td=6n
meas tran q0_fall trig v(sae) val=$&half rise=1 td=18n targ v(q0) val=$&half fall=1 td=18n
meas tran q2_fall trig v(sae) val=$&half rise=1 td=18n targ v(q2) val=$&half fall=1 td=18n
meas tran q1_rise trig v(sae) val=$&half rise=1 td=18n targ v(q1) val=$&half rise=1 td=18n
meas tran q3_rise trig v(sae) val=$&half rise=1 td=18n targ v(q3) val=$&half rise=1 td=18n

* Q after each forced read, so that a timed edge cannot come from a late
* forced one
meas tran q0_forced0 find v(q0) at=5.9n
meas tran q1_forced1 find v(q1) at=5.9n
meas tran q2_forced0 find v(q2) at=5.9n
meas tran q3_forced1 find v(q3) at=5.9n
meas tran q0_forced1 find v(q0) at=17.9n
meas tran q1_forced0 find v(q1) at=17.9n
meas tran q2_forced1 find v(q2) at=17.9n
meas tran q3_forced0 find v(q3) at=17.9n

let low_after  = (q0_forced0 lt half) & (q2_forced0 lt half) & (q1_forced0 lt half) & (q3_forced0 lt half)
let high_after = (q1_forced1 gt half) & (q3_forced1 gt half) & (q0_forced1 gt half) & (q2_forced1 gt half)
if (low_after eq 0) | (high_after eq 0)
  echo "Error: a forced read did not set the previous Q"
  quit 1
end
let delays = 1e9 * vector(8)
let delays[0] = 1e9 * q0_rise
let delays[1] = 1e9 * q1_fall
let delays[2] = 1e9 * q2_rise
let delays[3] = 1e9 * q3_fall
let delays[4] = 1e9 * q0_fall
let delays[5] = 1e9 * q1_rise
let delays[6] = 1e9 * q2_fall
let delays[7] = 1e9 * q3_rise
let k = 0
while k lt 8
  let d = delays[k]
  echo "delay_ns = $&d"
  let k = k + 1
end
quit
.endc
.end
