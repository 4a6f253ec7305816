be_detff_1 pulse windows and the writes of X and the state node
* ============================================================================
* detff_windows.sp : be_detff_1 window widths and write margins
* ============================================================================

* signoff bench: the run supplies the models, .temp, vdd and the cell.
* Figures, in s unless named:
*   window_rise, window_fall   width of C1 after the rising edge and of C2
*                              after the falling edge, between their 50 %
*                              crossings
*   window_skew                window_rise less window_fall
*   peak_c1, peak_c2           highest level of each window (V)
*   stray_c1, stray_c2         highest level of C1 within 1 ns of the
*                              falling edge and of C2 within 1 ns of the
*                              rising edge (V)
*   write_x_rise_1 ...         time from X's 50 % crossing to the window's
*   write_x_fall_0             closing 50 % crossing, for each write
*   write_s_rise_1 ...         the same for the state node S
*   write_s_fall_0
*   write_worst                the least of the eight write figures
* A write figure below zero means that the node crossed only after its
* window had closed.

* stimulus
* As in detff_capture.sp: edges every 4 ns from 2 ns, the first a rise,
* capturing 0 0 1 0 0 1 0 0, so the rise at 10 ns writes 1, the fall at
* 14 ns writes 0, the fall at 22 ns writes 1 and the rise at 26 ns writes 0.
.param ramp = 31p

* supplies
VDD vdd 0 {vdd}
VSS vss 0 0

* clock and data
VCLK clk 0 PULSE(0 {vdd} {2n - ramp/2} {ramp} {ramp} {4n - ramp} 8n)
VD d 0 PWL(0 0 {8n - ramp/2} 0 {8n + ramp/2} {vdd} {12n - ramp/2} {vdd} {12n + ramp/2} 0
+          {20n - ramp/2} 0 {20n + ramp/2} {vdd} {24n - ramp/2} {vdd} {24n + ramp/2} 0)

* cell and load
xdut q clk d vdd vss be_detff_1
CQ q 0 23.4f

.control
set num_threads=1
set rndseed=1
tran 1p 30n 0 5p

let half = 0.5*v(vdd)[0]

* windows
meas tran open_rise  when v(xdut.c1)=$&half td=9.9n rise=1
meas tran shut_rise  when v(xdut.c1)=$&half td=9.9n fall=1
meas tran open_fall  when v(xdut.c2)=$&half td=13.9n rise=1
meas tran shut_fall  when v(xdut.c2)=$&half td=13.9n fall=1
meas tran top_c1     max v(xdut.c1) from=9.9n to=11n
meas tran top_c2     max v(xdut.c2) from=13.9n to=15n
meas tran wrong_c1   max v(xdut.c1) from=13.9n to=15n
meas tran wrong_c2   max v(xdut.c2) from=9.9n to=11n
let window_rise = shut_rise - open_rise
let window_fall = shut_fall - open_fall
let window_skew = window_rise - window_fall
let peak_c1 = top_c1
let peak_c2 = top_c2
let stray_c1 = wrong_c1
let stray_c2 = wrong_c2

* writes: X falls and S rises for a 1, the reverse for a 0
meas tran x_r1 when v(xdut.x)=$&half td=9.9n fall=1
meas tran s_r1 when v(xdut.s)=$&half td=9.9n rise=1
meas tran x_f0 when v(xdut.x)=$&half td=13.9n rise=1
meas tran s_f0 when v(xdut.s)=$&half td=13.9n fall=1
meas tran x_f1 when v(xdut.x)=$&half td=21.9n fall=1
meas tran s_f1 when v(xdut.s)=$&half td=21.9n rise=1
meas tran x_r0 when v(xdut.x)=$&half td=25.9n rise=1
meas tran s_r0 when v(xdut.s)=$&half td=25.9n fall=1
meas tran shut_f1 when v(xdut.c2)=$&half td=21.9n fall=1
meas tran shut_r0 when v(xdut.c1)=$&half td=25.9n fall=1
let write_x_rise_1 = shut_rise - x_r1
let write_s_rise_1 = shut_rise - s_r1
let write_x_fall_0 = shut_fall - x_f0
let write_s_fall_0 = shut_fall - s_f0
let write_x_fall_1 = shut_f1 - x_f1
let write_s_fall_1 = shut_f1 - s_f1
let write_x_rise_0 = shut_r0 - x_r0
let write_s_rise_0 = shut_r0 - s_r0
* Each element is set on its own, since compose reads a negative value
* after another as a difference and merges the two.
let writes = vector(8)
let writes[0] = write_x_rise_1
let writes[1] = write_s_rise_1
let writes[2] = write_x_fall_0
let writes[3] = write_s_fall_0
let writes[4] = write_x_fall_1
let writes[5] = write_s_fall_1
let writes[6] = write_x_rise_0
let writes[7] = write_s_rise_0
let write_worst = vecmin(writes)

echo figures
print window_rise window_fall window_skew peak_c1 peak_c2 stray_c1 stray_c2
print write_x_rise_1 write_s_rise_1 write_x_fall_0 write_s_fall_0
print write_x_fall_1 write_s_fall_1 write_x_rise_0 write_s_rise_0 write_worst
.endc

.end
