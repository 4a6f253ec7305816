be_detff_1 capture on both edges at the slowest CLK slew
* ============================================================================
* detff_slow_clock.sp : be_detff_1 capture at a 2.51 ns CLK slew
* ============================================================================

* signoff bench: the run supplies the models, .temp, vdd and the cell.
* Figures:
*   capture_rise, capture_fall   1 when Q holds the expected value before
*                                and after every rising or falling edge
*   slow_clock                   1 when both are 1
*   delay_rise_1, delay_fall_0,  CLK to Q of each write, between 50 %
*   delay_fall_1, delay_rise_0   points (s)
*   window_rise, window_fall     width of C1 and C2 at this slew (s)
* The delays and widths are printed only when slow_clock is 1.
* Q is sampled 2.5 ns before each edge's 50 % point, before CLK starts to
* move, and 4.5 ns after it, and must lie within 10 % of VDD of the rail.
* The first edge loads Q from an unknown state and is judged after only.

* stimulus
* CLK ramps take 2.5074 ns from 20 % to 80 %, the slowest input slew of the
* tables, so 4.179 ns from rail to rail. Edges are 10 ns apart from 5 ns,
* the first a rise, and capture 0 0 1 0 0 1 0 0, so the rise at 25 ns
* writes 1, the fall at 35 ns writes 0, the fall at 55 ns writes 1 and the
* rise at 65 ns writes 0. D changes 5 ns before an edge with 31 ps ramps.
.param clock_ramp = 4.179n
.param ramp = 31p

* supplies
VDD vdd 0 {vdd}
VSS vss 0 0

* clock and data
VCLK clk 0 PULSE(0 {vdd} {5n - clock_ramp/2} {clock_ramp} {clock_ramp} {10n - clock_ramp} 20n)
VD d 0 PWL(0 0 {20n - ramp/2} 0 {20n + ramp/2} {vdd} {30n - ramp/2} {vdd} {30n + ramp/2} 0
+          {50n - ramp/2} 0 {50n + ramp/2} {vdd} {60n - ramp/2} {vdd} {60n + ramp/2} 0)

* cell and load
xdut q clk d vdd vss be_detff_1
CQ q 0 23.4f

.control
set num_threads=1
set rndseed=1
tran 1p 80n 0 10p

let rail = v(vdd)[0]
let half = 0.5*rail
let band = 0.1*rail

* Q before and after each edge
compose edges    values 5n 15n 25n 35n 45n 55n 65n 75n
compose before   values 0 0 0 1 0 0 1 0
compose expected values 0 0 1 0 0 1 0 0
let capture_rise = 1
let capture_fall = 1
let index = 0
while index lt 8
    let at_before = edges[index] - 2.5n
    let at_after = edges[index] + 4.5n
    meas tran q_before find v(q) at=$&at_before
    meas tran q_after find v(q) at=$&at_after
    let good = ((index eq 0) or (abs(q_before - before[index]*rail) le band)) and (abs(q_after - expected[index]*rail) le band)
    if index - 2*floor(index/2) eq 0
        let capture_rise = capture_rise and good
    else
        let capture_fall = capture_fall and good
    end
    let index = index + 1
end
let slow_clock = capture_rise and capture_fall

* A cell that misses a capture may leave a crossing below untimed, and the
* meas error would hide the capture figures, so these wait for both captures.
if slow_clock eq 1
    * CLK to Q of the writes
    meas tran q_r1 when v(q)=$&half td=24n rise=1
    meas tran q_f0 when v(q)=$&half td=34n fall=1
    meas tran q_f1 when v(q)=$&half td=54n rise=1
    meas tran q_r0 when v(q)=$&half td=64n fall=1
    let delay_rise_1 = q_r1 - 25n
    let delay_fall_0 = q_f0 - 35n
    let delay_fall_1 = q_f1 - 55n
    let delay_rise_0 = q_r0 - 65n

    * windows at this slew
    meas tran open_rise when v(xdut.c1)=$&half td=22n rise=1
    meas tran shut_rise when v(xdut.c1)=$&half td=22n fall=1
    meas tran open_fall when v(xdut.c2)=$&half td=32n rise=1
    meas tran shut_fall when v(xdut.c2)=$&half td=32n fall=1
    let window_rise = shut_rise - open_rise
    let window_fall = shut_fall - open_fall
end

echo figures
print capture_rise capture_fall slow_clock
if slow_clock eq 1
    print delay_rise_1 delay_fall_0 delay_fall_1 delay_rise_0 window_rise window_fall
end
.endc

.end
