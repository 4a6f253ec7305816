be_detff_1 activity of node X with D held
* ============================================================================
* detff_activity.sp : be_detff_1 node X over 16 CLK edges, D held
* ============================================================================

* signoff bench: the run supplies the models, .temp, vdd and the cell.
* Figures:
*   x_transitions_d0, x_transitions_d1   crossings of VDD/2 by node X over
*                                        the 16 counted edges, D held at 0
*                                        and at 1
*   x_quiet                              sum of the two counts
*   x_bump_d0, x_bump_d1                 largest departure of X from its
*                                        level at the first counted edge (V)
*   q_held                               1 when Q stays within 10 % of VDD
*                                        of D's rail over the counted edges
* A count is void unless q_held is 1.

* stimulus
* CLK edges every 2 ns from 1 ns, the first a rise. The edges at 1 and 3 ns
* load D, and the 16 edges from 5 ns to 35 ns are counted.
.param ramp = 31p

* supplies
VDD vdd 0 {vdd}
VSS vss 0 0

* clock and data
VCLK clk 0 PULSE(0 {vdd} {1n - ramp/2} {ramp} {ramp} {2n - ramp} 4n)
VD0 d0 0 0
VD1 d1 0 {vdd}

* one cell per D value
xlow q0 clk d0 vdd vss be_detff_1
xhigh q1 clk d1 vdd vss be_detff_1
CQ0 q0 0 23.4f
CQ1 q1 0 23.4f

.control
set num_threads=1
set rndseed=1
tran 1p 37n 0 5p

let half = 0.5*v(vdd)[0]
let last = length(time) - 1
let before_last = last - 1
let watched = time[1,$&last] ge 4n
let counted = time ge 4n

* crossings of X
let above = v(xlow.x) gt half
let change = above[1,$&last] - above[0,$&before_last]
let x_transitions_d0 = floor(mean(abs(change)*watched)*length(change) + 0.5)
let above = v(xhigh.x) gt half
let change = above[1,$&last] - above[0,$&before_last]
let x_transitions_d1 = floor(mean(abs(change)*watched)*length(change) + 0.5)
let x_quiet = x_transitions_d0 + x_transitions_d1

* departures of X
meas tran x0_start find v(xlow.x) at=4n
meas tran x1_start find v(xhigh.x) at=4n
let x_bump_d0 = vecmax(abs(v(xlow.x) - x0_start)*counted)
let x_bump_d1 = vecmax(abs(v(xhigh.x) - x1_start)*counted)

* Q at D's rail
let q0_out = vecmax(v(q0)*counted)
let q1_out = vecmax((v(vdd)[0] - v(q1))*counted)
let q_held = (q0_out le 0.1*v(vdd)[0]) and (q1_out le 0.1*v(vdd)[0])

echo figures
print x_transitions_d0 x_transitions_d1 x_quiet x_bump_d0 x_bump_d1 q_held
.endc

.end
