be_detff_1 capture on both edges and CLK to Q into 1 fF and 300 fF
* ============================================================================
* detff_capture.sp : be_detff_1 capture and CLK to Q at two loads
* ============================================================================

* signoff bench: the run supplies the models, .temp, vdd and the cell.
* Figures:
*   capture_1f, capture_300f   1 when Q holds the value of D at every one
*                              of the 8 edges, within 10 % of VDD of its
*                              rail 3.5 ns after the edge; else 0
*   cq_rise_up_1f ...          CLK to Q (s) at the rising and falling edge
*   cq_fall_down_300f          for Q rising and falling, 50 % to 50 %
*   cq_worst_1f, cq_worst_300f the slowest of the four

* stimulus
* Edges every 4 ns from 2 ns, the first a rise, with 31 ps ramps (18.6 ps
* from 20 % to 80 %). D changes 2 ns before an edge, so the edges capture
* 0 0 1 0 0 1 0 0: Q rises at the rise at 10 ns and the fall at 22 ns and
* falls at the fall at 14 ns and the rise at 26 ns.
.param ramp = 31p

* supplies
VDD vdd 0 {vdd}
VSS vss 0 0

* clock and data
VCLK clk 0 PULSE(0 {vdd} {2n - ramp/2} {ramp} {ramp} {4n - ramp} 8n)
VD d 0 PWL(0 0 {8n - ramp/2} 0 {8n + ramp/2} {vdd} {12n - ramp/2} {vdd} {12n + ramp/2} 0
+          {20n - ramp/2} 0 {20n + ramp/2} {vdd} {24n - ramp/2} {vdd} {24n + ramp/2} 0)

* cells and loads
xlight ql clk d vdd vss be_detff_1
CL ql 0 1f
xheavy qh clk d vdd vss be_detff_1
CH qh 0 300f

.control
set num_threads=1
set rndseed=1
tran 1p 34n 0 10p

let half = 0.5*v(vdd)[0]
let rail = v(vdd)[0]

* captured values
compose edges values 2n 6n 10n 14n 18n 22n 26n 30n
compose expected values 0 0 1 0 0 1 0 0
let capture_1f = 1
let capture_300f = 1
let index = 0
while index lt 8
    let sample = edges[index] + 3.5n
    let want = expected[index]*rail
    meas tran light_q find v(ql) at=$&sample
    meas tran heavy_q find v(qh) at=$&sample
    if abs(light_q - want) gt 0.1*rail
        let capture_1f = 0
    end
    if abs(heavy_q - want) gt 0.1*rail
        let capture_300f = 0
    end
    let index = index + 1
end

* CLK to Q
meas tran t_rise_up_1f     trig v(clk) val=$&half td=9n rise=1 targ v(ql) val=$&half td=9n rise=1
meas tran t_fall_down_1f   trig v(clk) val=$&half td=13n fall=1 targ v(ql) val=$&half td=13n fall=1
meas tran t_fall_up_1f     trig v(clk) val=$&half td=21n fall=1 targ v(ql) val=$&half td=21n rise=1
meas tran t_rise_down_1f   trig v(clk) val=$&half td=25n rise=1 targ v(ql) val=$&half td=25n fall=1
meas tran t_rise_up_300f   trig v(clk) val=$&half td=9n rise=1 targ v(qh) val=$&half td=9n rise=1
meas tran t_fall_down_300f trig v(clk) val=$&half td=13n fall=1 targ v(qh) val=$&half td=13n fall=1
meas tran t_fall_up_300f   trig v(clk) val=$&half td=21n fall=1 targ v(qh) val=$&half td=21n rise=1
meas tran t_rise_down_300f trig v(clk) val=$&half td=25n rise=1 targ v(qh) val=$&half td=25n fall=1
let cq_rise_up_1f = t_rise_up_1f
let cq_fall_down_1f = t_fall_down_1f
let cq_fall_up_1f = t_fall_up_1f
let cq_rise_down_1f = t_rise_down_1f
let cq_rise_up_300f = t_rise_up_300f
let cq_fall_down_300f = t_fall_down_300f
let cq_fall_up_300f = t_fall_up_300f
let cq_rise_down_300f = t_rise_down_300f
* the greater of two is half their sum and half their distance
let up = 0.5*(cq_rise_up_1f + cq_fall_up_1f + abs(cq_rise_up_1f - cq_fall_up_1f))
let down = 0.5*(cq_fall_down_1f + cq_rise_down_1f + abs(cq_fall_down_1f - cq_rise_down_1f))
let cq_worst_1f = 0.5*(up + down + abs(up - down))
let up = 0.5*(cq_rise_up_300f + cq_fall_up_300f + abs(cq_rise_up_300f - cq_fall_up_300f))
let down = 0.5*(cq_fall_down_300f + cq_rise_down_300f + abs(cq_fall_down_300f - cq_rise_down_300f))
let cq_worst_300f = 0.5*(up + down + abs(up - down))

echo figures
print capture_1f capture_300f
print cq_rise_up_1f cq_fall_down_1f cq_fall_up_1f cq_rise_down_1f cq_worst_1f
print cq_rise_up_300f cq_fall_down_300f cq_fall_up_300f cq_rise_down_300f cq_worst_300f
.endc

.end
