be_detff_1 retention with CLK stopped and D opposite
* ============================================================================
* detff_retention.sp : be_detff_1 both values held for 10 us
* ============================================================================

* signoff bench: the run supplies the models, .temp, vdd and the cell.
* The row's corner is the ff section at 125 C.
* Figures:
*   held_1_high, held_1_low, held_0_high, held_0_low
*            1 when Q stays within 10 % of VDD of the stored rail from the
*            D change to the end, for each stored value and CLK level
*   retention   1 when all four hold
*   q_droop     largest departure of Q from the stored rail (V)
*   s_droop     largest departure of the state node from its rail (V)
*   x_droop     largest departure of node X from its rail (V)

* stimulus
* D is set from 0 ns. CLK rises at 1 ns and falls at 2 ns, and the cells
* stopped high rise again at 3 ns, so the last edge loads the stored value.
* D turns opposite at 4 ns and stays for 10 us.
.param ramp = 31p

* supplies
VDD vdd 0 {vdd}
VSS vss 0 0

* clock
VCLKH clkh 0 PWL(0 0 {1n - ramp/2} 0 {1n + ramp/2} {vdd} {2n - ramp/2} {vdd} {2n + ramp/2} 0
+                {3n - ramp/2} 0 {3n + ramp/2} {vdd})
VCLKL clkl 0 PWL(0 0 {1n - ramp/2} 0 {1n + ramp/2} {vdd} {2n - ramp/2} {vdd} {2n + ramp/2} 0)

* data
VD1 d1 0 PWL(0 {vdd} {4n - ramp/2} {vdd} {4n + ramp/2} 0)
VD0 d0 0 PWL(0 0 {4n - ramp/2} 0 {4n + ramp/2} {vdd})

* one cell per stored value and CLK level
x1h q1h clkh d1 vdd vss be_detff_1
x1l q1l clkl d1 vdd vss be_detff_1
x0h q0h clkh d0 vdd vss be_detff_1
x0l q0l clkl d0 vdd vss be_detff_1
CQ1H q1h 0 23.4f
CQ1L q1l 0 23.4f
CQ0H q0h 0 23.4f
CQ0L q0l 0 23.4f

.control
set num_threads=1
set rndseed=1
tran 1n 10.004u 0 1n

* departures from 4 ns, each from the rail that the node should hold
let rail = v(vdd)[0]
let band = 0.1*rail
let after = time ge 4n
let up_1h = vecmax((rail - v(q1h))*after)
let up_1l = vecmax((rail - v(q1l))*after)
let down_0h = vecmax(v(q0h)*after)
let down_0l = vecmax(v(q0l)*after)
let held_1_high = up_1h le band
let held_1_low = up_1l le band
let held_0_high = down_0h le band
let held_0_low = down_0l le band
let retention = held_1_high and held_1_low and held_0_high and held_0_low
compose q_droops values $&up_1h $&up_1l $&down_0h $&down_0l
let q_droop = vecmax(q_droops)

* state node high and X low for a stored 1, the reverse for a 0
let s_1h = vecmax((rail - v(x1h.s))*after)
let s_1l = vecmax((rail - v(x1l.s))*after)
let s_0h = vecmax(v(x0h.s)*after)
let s_0l = vecmax(v(x0l.s)*after)
compose s_droops values $&s_1h $&s_1l $&s_0h $&s_0l
let s_droop = vecmax(s_droops)
let x_1h = vecmax(v(x1h.x)*after)
let x_1l = vecmax(v(x1l.x)*after)
let x_0h = vecmax((rail - v(x0h.x))*after)
let x_0l = vecmax((rail - v(x0l.x))*after)
compose x_droops values $&x_1h $&x_1l $&x_0h $&x_0l
let x_droop = vecmax(x_droops)

* the run must reach the end of the hold
let end_time = time[length(time) - 1]
if end_time lt 10.004u*0.999999
    echo "retention: run ends at $&end_time s"
    let retention = 0
end

echo figures
print held_1_high held_1_low held_0_high held_0_low retention q_droop s_droop x_droop
.endc

.end
