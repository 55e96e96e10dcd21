gamsram model read, one transistor read of the macro
* ----------------------------------------------------------------------------
* read.sp    clock-to-Q time of one read of the whole macro
* ----------------------------------------------------------------------------

.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include $ROOT/netlist/array.spice
.include $ROOT/netlist/gamsram.spice
.include $ROOT/benches/macro_io.spice

* ============================================================================
* Macro
* ============================================================================
* Trim mode off and every trim pin at code zero, as in the pattern bench
vmacro vdd 0 {vdd}
xdut clk cen wen 0 a0 a1 a2 a3 a4 a5 d0 d1 d2 d3
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ q0 q1 q2 q3 vdd 0 gamsram

.include $ROOT/benches/stimulus/array_zero_ic.spice

* ============================================================================
* Stimulus
* ============================================================================
* Four cycles of the 12 ns clock: idle with CEN high, as the whole-macro
* benches start, write 1111 to address 16 (row 4, column position 0), read
* address 21 (row 5, still 0000) untimed, then read address 16, the timed
* read. Inputs move in the low phase.
vclk  clk_in 0 pwl(0 0 4n 0 4.1n {vdd} 12n {vdd} 12.1n 0 16n 0 16.1n {vdd} 24n {vdd}
+                  24.1n 0 28n 0 28.1n {vdd} 36n {vdd} 36.1n 0 40n 0 40.1n {vdd} 48n {vdd})
vcen  cen_in 0 pwl(0 {vdd} 12.5n {vdd} 12.6n 0)
vwen  wen_in 0 pwl(0 {vdd} 12.5n {vdd} 12.6n 0 24.5n 0 24.6n {vdd})
va0   a0_in  0 pwl(0 0 24.5n 0 24.6n {vdd} 36.5n {vdd} 36.6n 0)
va1   a1_in  0 0
va2   a2_in  0 pwl(0 0 24.5n 0 24.6n {vdd} 36.5n {vdd} 36.6n 0)
va3   a3_in  0 0
va4   a4_in  0 {vdd}
va5   a5_in  0 0
vd0   d0_in  0 pwl(0 0 12.5n 0 12.6n {vdd})
vd1   d1_in  0 pwl(0 0 12.5n 0 12.6n {vdd})
vd2   d2_in  0 pwl(0 0 12.5n 0 12.6n {vdd})
vd3   d3_in  0 pwl(0 0 12.5n 0 12.6n {vdd})

.save v(clk) v(q0) v(q1) v(q2) v(q3) v(vdd)
.options klu
.options bypass=1
* At tt the operating point of the whole macro stayed in gmin stepping for
* minutes, so the run starts from the initial conditions instead. Every cell
* has one, and the idle cycle settles the rest before the write.
.tran 0.5n 48n uic

.control
set noaskquit
run
meas tran supply find v(vdd) at=1n
let half = supply / 2

* ============================================================================
* Clock edge to Q
* ============================================================================
* Each Q must be low after the untimed read and rise in the timed one, so a
* missing edge fails its measure.
meas tran before0 find v(q0) at=39.5n
meas tran before1 find v(q1) at=39.5n
meas tran before2 find v(q2) at=39.5n
meas tran before3 find v(q3) at=39.5n
let low_before = (before0 lt half) & (before1 lt half) & (before2 lt half) & (before3 lt half)
if low_before eq 0
  echo "Error: the untimed read did not leave Q at 0000"
  quit 1
end
meas tran access0 trig v(clk) val=$&half rise=1 td=39n targ v(q0) val=$&half rise=1 td=39n
meas tran access1 trig v(clk) val=$&half rise=1 td=39n targ v(q1) val=$&half rise=1 td=39n
meas tran access2 trig v(clk) val=$&half rise=1 td=39n targ v(q2) val=$&half rise=1 td=39n
meas tran access3 trig v(clk) val=$&half rise=1 td=39n targ v(q3) val=$&half rise=1 td=39n
let bits = vector(4)
let bits[0] = access0
let bits[1] = access1
let bits[2] = access2
let bits[3] = access3
let access = 1e9 * vecmax(bits)
echo "transistor_access_ns = $&access"
quit
.endc
.end
