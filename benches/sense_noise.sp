gamsram sense amplifier noise at its decision point
* ----------------------------------------------------------------------------
* sense_noise.sp    input-referred noise of amplifier 0, estimate
* ----------------------------------------------------------------------------

.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* ============================================================================
* Parameters
* ============================================================================
* split is the DC split SA minus SAB on amplifier 0. The control section
* moves it to the amplifier's balance point before the noise analysis.
.param split = 0

* ============================================================================
* Supply, sense enable and equalize
* ============================================================================
* SAE high and EQB high, as in a read after the equalizers release, so the
* operating point is the static balance of the latch.
VDD     vdd     0       {vdd}
XBSE    vdd     0 0 vdd vdd sae sky130_fd_sc_hd__buf_2
XBEQ    vdd     0 0 vdd vdd eqb sky130_fd_sc_hd__buf_2

* ============================================================================
* Inputs through the bitline impedance
* ============================================================================
* The 3 kOhm and 30 fF stand for the selected bitline with its cells, the
* 1 kOhm and 3 fF for the mux gate and its wire, as in the sense bench. The
* resistors are made noiseless, so the figure holds the bank's own devices
* and not the stand-in for a bitline that floats during a read.
.subckt noise_input SRC SA
R1    SRC BL  3k noisy=0
C1    BL  0   30f
R2    BL  SA  1k noisy=0
C2    SA  0   3f
.ends

* VIN sits in series with the SA side of amplifier 0, so its AC input is the
* differential input of that amplifier.
VIN     src_a0  vdd     DC {split} AC 1
XIA0    src_a0  sa0     noise_input
XIB0    vdd     sab0    noise_input
XIA1    vdd     sa1     noise_input
XIB1    vdd     sab1    noise_input
XIA2    vdd     sa2     noise_input
XIB2    vdd     sab2    noise_input
XIA3    vdd     sa3     noise_input
XIB3    vdd     sab3    noise_input

* ============================================================================
* Bank and its load
* ============================================================================
* trim code zero on every amplifier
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

* The latch nodes carry the names of the extracted bank, which every bench
* of the macro simulates through the sense_bank layout key.
.nodeset v(xbank.xa0_outp)={vdd/2} v(xbank.xa0_outn)={vdd/2}

.control
set noaskquit

* ============================================================================
* Balance point
* ============================================================================
* The latch has three operating points near the balance, and Newton from
* the mid-rail nodeset settles on the middle one. The split is bisected
* until the latch outputs lie within 1 mV of each other.
let low   = -0.03
let high  = 0.03
let tries = 0
let gap   = 1
while tries lt 40
  let middle = (low + high) / 2
  alter vin dc = $&middle
  op
  let gap = v(xbank.xa0_outp) - v(xbank.xa0_outn)
  if abs(gap) lt 1e-3
    break
  end
  if gap gt 0
    let high = middle
  else
    let low = middle
  end
  let tries = tries + 1
  destroy all
end
if abs(gap) ge 1e-3
  echo "Error: no balance point of amplifier 0 within 30 mV"
  quit 1
end
let balance_mv = 1000 * middle
let outp_v = v(xbank.xa0_outp)
let pair_vds_mv = 1000 * (v(xbank.xa0_xp) - v(xbank.xa0_tail))
echo "balance_split_mv = $&balance_mv"
echo "balance_out_v = $&outp_v"
echo "pair_vds_mv = $&pair_vds_mv"

* ============================================================================
* Gain and noise at the balance point
* ============================================================================
* With SAE held high the input pair sits in triode under the latch, so the
* gain to the latch outputs is printed beside the input-referred density.
* A density referred through a gain far below one is not the noise that a
* read sees.
let gain = 0
ac lin 1 1e6 1e6
let gain = abs(v(xbank.xa0_outp) - v(xbank.xa0_outn))
let gain_db = db(gain)
echo "gain_db = $&gain_db"

noise v(xbank.xa0_outp, xbank.xa0_outn) vin dec 20 1e3 1e11
setplot noise1
let density_1m_nv = 1e9 * inoise_spectrum[60]
let density_100m_nv = 1e9 * inoise_spectrum[100]
echo "input_density_1mhz_nv = $&density_1m_nv"
echo "input_density_100mhz_nv = $&density_100m_nv"
quit
.endc
.end
