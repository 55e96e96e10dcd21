gamsram cycle, clock pulse widths, setup and hold
* ----------------------------------------------------------------------------
* cycle.sp    write and read-back at a given clock and input timing
* ----------------------------------------------------------------------------

.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include $ROOT/netlist/array.spice
.include $ROOT/netlist/gamsram.spice
.include $ROOT/benches/macro_io.spice

* ============================================================================
* Parameters
* ============================================================================
* Every input moves to the next cycle's value tchange after a rising clock
* edge, so the hold time is tchange and the setup time tclk - tchange, both
* between the 50 % points at the buffer inputs. By default the inputs move
* 0.5 ns after the falling edge, as in the other whole-macro benches.
.param thigh     = 8n
.param tlow      = 4n
.param tclk      = {thigh + tlow}
.param tchange   = {thigh + 0.5n}
.param tfirst    = 4n
.param tedge     = 100p
.param half_edge = {tedge / 2}

* ============================================================================
* Macro
* ============================================================================
vmacro vdd 0 {vdd}
xdut clk cen wen 0 a0 a1 a2 a3 a4 a5 d0 d1 d2 d3
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ q0 q1 q2 q3 vdd 0 gamsram

.include $ROOT/benches/stimulus/array_zero_ic.spice

* ============================================================================
* Stimulus
* ============================================================================
* Cycle 0 idles, cycle 1 writes 1111 to address 16 (row 4, position 0), and
* cycles 2 to 5 read addresses 20 and 16 in turn. Both words sit in the same
* column position, so every read follows a full discharge of the other
* bitline of the same pairs, and the precharge of the low phase is tested.
vclk  clk_in 0 PULSE(0 {vdd} {tfirst-half_edge} {tedge} {tedge} {thigh-tedge} {thigh+tlow})
vcen  cen_in 0 pwl(0 {vdd}
+     {tfirst+tchange-half_edge} {vdd} {tfirst+tchange+half_edge} 0
+     {tfirst+tchange+5*tclk-half_edge} 0 {tfirst+tchange+5*tclk+half_edge} {vdd})
vwen  wen_in 0 pwl(0 {vdd}
+     {tfirst+tchange-half_edge} {vdd} {tfirst+tchange+half_edge} 0
+     {tfirst+tchange+tclk-half_edge} 0 {tfirst+tchange+tclk+half_edge} {vdd})
va0   a0_in  0 0
va1   a1_in  0 0
va2   a2_in  0 pwl(0 0
+     {tfirst+tchange+tclk-half_edge} 0 {tfirst+tchange+tclk+half_edge} {vdd}
+     {tfirst+tchange+2*tclk-half_edge} {vdd} {tfirst+tchange+2*tclk+half_edge} 0
+     {tfirst+tchange+3*tclk-half_edge} 0 {tfirst+tchange+3*tclk+half_edge} {vdd}
+     {tfirst+tchange+4*tclk-half_edge} {vdd} {tfirst+tchange+4*tclk+half_edge} 0)
va3   a3_in  0 0
va4   a4_in  0 {vdd}
va5   a5_in  0 0
vd0   d0_in  0 pwl(0 0
+     {tfirst+tchange-half_edge} 0 {tfirst+tchange+half_edge} {vdd}
+     {tfirst+tchange+tclk-half_edge} {vdd} {tfirst+tchange+tclk+half_edge} 0)
vd1   d1_in  0 pwl(0 0
+     {tfirst+tchange-half_edge} 0 {tfirst+tchange+half_edge} {vdd}
+     {tfirst+tchange+tclk-half_edge} {vdd} {tfirst+tchange+tclk+half_edge} 0)
vd2   d2_in  0 pwl(0 0
+     {tfirst+tchange-half_edge} 0 {tfirst+tchange+half_edge} {vdd}
+     {tfirst+tchange+tclk-half_edge} {vdd} {tfirst+tchange+tclk+half_edge} 0)
vd3   d3_in  0 pwl(0 0
+     {tfirst+tchange-half_edge} 0 {tfirst+tchange+half_edge} {vdd}
+     {tfirst+tchange+tclk-half_edge} {vdd} {tfirst+tchange+tclk+half_edge} 0)

.save v(clk) v(q0) v(q1) v(q2) v(q3) v(vdd)
.options klu
.options bypass=1
* The whole macro stays in gmin stepping at tt, so the run starts from the
* cells' initial conditions, as the model's read deck does.
.tran 0.5n {tfirst + 6 * tclk + 1n} uic

.csparam first  = {tfirst}
.csparam period = {tclk}

.control
set noaskquit
run
meas tran supply find v(vdd) at=1n
let half = supply / 2

* ============================================================================
* Read-back
* ============================================================================
* Q of each read is taken 50 ps before the next rising edge, where a
* consumer of Q samples it. Reads 2 and 4 expect 0000, reads 3 and 5 1111.
let errors = 0
let ones_expected = 0
let cycle = 2
while cycle le 5
  let t_sample = first + (cycle + 1) * period - 50e-12
  let ones_expected = cycle - 2 * floor(cycle / 2)
  let bit = 0
  while bit lt 4
    meas tran level find v(q$&bit) at=$&t_sample
    let read_one = level gt half
    let errors = errors + (read_one ne ones_expected)
    let bit = bit + 1
  end
  let cycle = cycle + 1
end
echo "bit_errors = $&errors"

* access of the last read, clock to the latest Q bit
if errors eq 0
  let t_edge = first + 5 * period - 1e-9
  meas tran access0 trig v(clk) val=$&half rise=1 td=$&t_edge targ v(q0) val=$&half rise=1 td=$&t_edge
  meas tran access1 trig v(clk) val=$&half rise=1 td=$&t_edge targ v(q1) val=$&half rise=1 td=$&t_edge
  meas tran access2 trig v(clk) val=$&half rise=1 td=$&t_edge targ v(q2) val=$&half rise=1 td=$&t_edge
  meas tran access3 trig v(clk) val=$&half rise=1 td=$&t_edge targ v(q3) val=$&half rise=1 td=$&t_edge
  let bits = vector(4)
  let bits[0] = access0
  let bits[1] = access1
  let bits[2] = access2
  let bits[3] = access3
  let access = 1e9 * vecmax(bits)
  echo "access_ns = $&access"
end
quit
.endc
.end
