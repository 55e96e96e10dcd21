gamsram model sense, sense and output delay against split
* ----------------------------------------------------------------------------
* sense.sp    sense bank delays at four splits
* ----------------------------------------------------------------------------

.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* The split of amplifier 0 is the model's split at SAE, written by the
* script that runs the deck. Amplifiers 1 to 3 take a half, a quarter and an
* eighth of it.
.include split.spice

* A time step may span the SAE edge and the decision at the default
* truncation tolerance, as in the trim benches.
.options trtol=1

* ============================================================================
* Supply, equalize and sense enable
* ============================================================================
* Two reads of 6 ns each. The first forces the opposite value, the second
* is timed.
vsense  vdd     0       {vdd}
veq     eq_in   0       PULSE(0 {vdd} 1n 100p 100p 3.9n 6n)
vse     se_in   0       PULSE(0 {vdd} 2.8n 100p 100p 2.1n 6n)
xbeq    eq_in   0 0 vdd vdd eqb sky130_fd_sc_hd__buf_2
xbse    se_in   0 0 vdd vdd sae sky130_fd_sc_hd__buf_2

* ============================================================================
* Inputs through the bitline impedance
* ============================================================================
* Each side steps down from VDD after EQB releases and returns in the next
* equalize phase. The 3 kOhm and 30 fF stand for the selected bitline with
* its cells, the 1 kOhm and 3 fF for the mux gate and its wire, as in the
* sense bank's own bench.
.subckt model_input SA VDD_LEVEL=1.8 s1=0 s2=0
vstep src 0 PWL(0 {VDD_LEVEL}
+ 1.2n {VDD_LEVEL}  1.3n {VDD_LEVEL-s1} 5.2n {VDD_LEVEL-s1}
+ 5.3n {VDD_LEVEL}  7.2n {VDD_LEVEL}    7.3n {VDD_LEVEL-s2}
+ 11.2n {VDD_LEVEL-s2} 11.3n {VDD_LEVEL})
r1    src bl  3k
c1    bl  0   30f
r2    bl  SA  1k
c2    SA  0   3f
.ends

* read 1 lowers SA (reads 0), read 2 lowers SAB (reads 1)
xia0  sa0  model_input VDD_LEVEL={vdd} s1={split}   s2=0
xib0  sab0 model_input VDD_LEVEL={vdd} s1=0         s2={split}
xia1  sa1  model_input VDD_LEVEL={vdd} s1={split/2} s2=0
xib1  sab1 model_input VDD_LEVEL={vdd} s1=0         s2={split/2}
xia2  sa2  model_input VDD_LEVEL={vdd} s1={split/4} s2=0
xib2  sab2 model_input VDD_LEVEL={vdd} s1=0         s2={split/4}
xia3  sa3  model_input VDD_LEVEL={vdd} s1={split/8} s2=0
xib3  sab3 model_input VDD_LEVEL={vdd} s1=0         s2={split/8}

* ============================================================================
* Bank and its load
* ============================================================================
* trim code zero, Q loaded as in the macro
xbank   sa0 sab0 sa1 sab1 sa2 sab2 sa3 sab3 sae eqb
+       0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+       q0 q1 q2 q3 vdd 0 sense_bank

xl0     q0      0 0 vdd vdd ql0 sky130_fd_sc_hd__inv_2
xl1     q1      0 0 vdd vdd ql1 sky130_fd_sc_hd__inv_2
xl2     q2      0 0 vdd vdd ql2 sky130_fd_sc_hd__inv_2
xl3     q3      0 0 vdd vdd ql3 sky130_fd_sc_hd__inv_2
cq0     q0      0       5f
cq1     q1      0       5f
cq2     q2      0       5f
cq3     q3      0       5f

* SETQ is the amplifier's decision through its output inverter, named as
* in the extraction of the drawn bank
.save v(vdd) v(sae) v(q0) v(q1) v(q2) v(q3)
+ v(xbank.xa0_setq) v(xbank.xa1_setq) v(xbank.xa2_setq) v(xbank.xa3_setq)
.tran 20p 12n

.control
set noaskquit
run
meas tran supply find v(vdd) at=1n
let half = supply / 2

meas tran forced0 find v(q0) at=5.9n
meas tran forced1 find v(q1) at=5.9n
meas tran forced2 find v(q2) at=5.9n
meas tran forced3 find v(q3) at=5.9n
let low_before = (forced0 lt half) & (forced1 lt half) & (forced2 lt half) & (forced3 lt half)
if low_before eq 0
  echo "Error: a forced read did not set Q to 0"
  quit 1
end

* ============================================================================
* Sense delay to SETQ, output delay from SETQ to Q
* ============================================================================
meas tran sense0  trig v(sae) val=$&half rise=1 td=6n targ v(xbank.xa0_setq) val=$&half rise=1 td=6n
meas tran sense1  trig v(sae) val=$&half rise=1 td=6n targ v(xbank.xa1_setq) val=$&half rise=1 td=6n
meas tran sense2  trig v(sae) val=$&half rise=1 td=6n targ v(xbank.xa2_setq) val=$&half rise=1 td=6n
meas tran sense3  trig v(sae) val=$&half rise=1 td=6n targ v(xbank.xa3_setq) val=$&half rise=1 td=6n
meas tran output0 trig v(xbank.xa0_setq) val=$&half rise=1 td=6n targ v(q0) val=$&half rise=1 td=6n
meas tran output1 trig v(xbank.xa1_setq) val=$&half rise=1 td=6n targ v(q1) val=$&half rise=1 td=6n
meas tran output2 trig v(xbank.xa2_setq) val=$&half rise=1 td=6n targ v(q2) val=$&half rise=1 td=6n
meas tran output3 trig v(xbank.xa3_setq) val=$&half rise=1 td=6n targ v(q3) val=$&half rise=1 td=6n

let delays = vector(8)
let delays[0] = 1e9 * sense0
let delays[1] = 1e9 * sense1
let delays[2] = 1e9 * sense2
let delays[3] = 1e9 * sense3
let delays[4] = 1e9 * output0
let delays[5] = 1e9 * output1
let delays[6] = 1e9 * output2
let delays[7] = 1e9 * output3
let k = 0
while k lt 4
  let d = delays[k]
  echo "sense_ns = $&d"
  let k = k + 1
end
while k lt 8
  let d = delays[k]
  echo "output_ns = $&d"
  let k = k + 1
end
quit
.endc
.end
