be_detff_1 capture and write margin of one mismatch sample
* ============================================================================
* detff_mismatch.sp : be_detff_1 one mismatch sample, one transient
* ============================================================================

* signoff bench: the run supplies the models, .temp, vdd, the seed and the
* cell. With the kit's mismatch section of cornerMOSlv.lib (mos_tt_mismatch
* and so on) the sg13_lv devices draw agauss deviations of w, l, delvto and
* factuo for every instance, from the seed of `.option seed`.
* Figures:
*   captures       1 when the sample captures at every event
*   write_margin   least of the sample's eight write margins (s)
* A write margin is the time from the 50 % crossing of node X or the state
* node S to the 50 % crossing at which its window closes, so the window
* width less the width needed to write. An event captures when, after its
* edge's 50 % point and before the next edge, Q crosses VDD/2 once, to the
* expected value, and then stays within 10 % of VDD of that rail.

* hold and pulse width at the limits of detff_hold and detff_pulse
.param hold_offset = 200p
.param pulse_width = 400p
.param ramp = 31p

* stimulus
* Edges every 2 ns from 2 ns, the first a rise, with 31 ps ramps.
* Writes, D held for 1 ns on either side: the rise at 6 ns and the fall at
* 12 ns write 1, the fall at 8 ns and the rise at 14 ns write 0.
* Hold, D leaving the captured value hold_offset after the edge: the rises
* at 18 and 22 ns and the falls at 28 and 32 ns capture 1, the falls at
* 20 ns and the rise at 30 ns capture 0.
* Pulse width, a phase of pulse_width after the edge with D held: rises at
* 38 ns (1) and 40 ns (0), falls at 44 ns (1) and 46 ns (0).
VDD vdd 0 {vdd}
VSS vss 0 0

VCLK clk 0 PWL(0 0
+   {2n - ramp/2} 0 {2n + ramp/2} {vdd}     {4n - ramp/2} {vdd} {4n + ramp/2} 0
+   {6n - ramp/2} 0 {6n + ramp/2} {vdd}     {8n - ramp/2} {vdd} {8n + ramp/2} 0
+   {10n - ramp/2} 0 {10n + ramp/2} {vdd}   {12n - ramp/2} {vdd} {12n + ramp/2} 0
+   {14n - ramp/2} 0 {14n + ramp/2} {vdd}   {16n - ramp/2} {vdd} {16n + ramp/2} 0
+   {18n - ramp/2} 0 {18n + ramp/2} {vdd}   {20n - ramp/2} {vdd} {20n + ramp/2} 0
+   {22n - ramp/2} 0 {22n + ramp/2} {vdd}   {24n - ramp/2} {vdd} {24n + ramp/2} 0
+   {26n - ramp/2} 0 {26n + ramp/2} {vdd}   {28n - ramp/2} {vdd} {28n + ramp/2} 0
+   {30n - ramp/2} 0 {30n + ramp/2} {vdd}   {32n - ramp/2} {vdd} {32n + ramp/2} 0
+   {34n - ramp/2} 0 {34n + ramp/2} {vdd}   {36n - ramp/2} {vdd} {36n + ramp/2} 0
+   {38n - ramp/2} 0 {38n + ramp/2} {vdd}   {38n + pulse_width - ramp/2} {vdd} {38n + pulse_width + ramp/2} 0
+   {40n - ramp/2} 0 {40n + ramp/2} {vdd}   {40n + pulse_width - ramp/2} {vdd} {40n + pulse_width + ramp/2} 0
+   {42n - ramp/2} 0 {42n + ramp/2} {vdd}
+   {44n - ramp/2} {vdd} {44n + ramp/2} 0   {44n + pulse_width - ramp/2} 0 {44n + pulse_width + ramp/2} {vdd}
+   {46n - ramp/2} {vdd} {46n + ramp/2} 0   {46n + pulse_width - ramp/2} 0 {46n + pulse_width + ramp/2} {vdd})

VD d 0 PWL(0 0
+   {5n - ramp/2} 0 {5n + ramp/2} {vdd}     {7n - ramp/2} {vdd} {7n + ramp/2} 0
+   {11n - ramp/2} 0 {11n + ramp/2} {vdd}   {13n - ramp/2} {vdd} {13n + ramp/2} 0
+   {17n - ramp/2} 0 {17n + ramp/2} {vdd}
+   {18n + hold_offset - ramp/2} {vdd} {18n + hold_offset + ramp/2} 0
+   {20n + hold_offset - ramp/2} 0 {20n + hold_offset + ramp/2} {vdd}
+   {22n + hold_offset - ramp/2} {vdd} {22n + hold_offset + ramp/2} 0
+   {27n - ramp/2} 0 {27n + ramp/2} {vdd}
+   {28n + hold_offset - ramp/2} {vdd} {28n + hold_offset + ramp/2} 0
+   {30n + hold_offset - ramp/2} 0 {30n + hold_offset + ramp/2} {vdd}
+   {32n + hold_offset - ramp/2} {vdd} {32n + hold_offset + ramp/2} 0
+   {37n - ramp/2} 0 {37n + ramp/2} {vdd}   {39n - ramp/2} {vdd} {39n + ramp/2} 0
+   {43n - ramp/2} 0 {43n + ramp/2} {vdd}   {45n - ramp/2} {vdd} {45n + ramp/2} 0)

* cell and load
xdut q clk d vdd vss be_detff_1
CQ q 0 23.4f

.control
set num_threads=1
set rndseed=1

* events: edge, captured value, and the end of the judgement
compose event_edge  values 6n 8n 12n 14n 18n 20n 22n 24n 28n 30n 32n 38n 40n 44n 46n
compose event_value values 1 0 1 0 1 0 1 0 1 0 1 1 0 1 0
compose event_end   values 7.9n 9.9n 13.9n 15.9n 19.9n 21.9n 23.9n 25.9n 29.9n 31.9n 33.9n 39.9n 41.9n 45.9n 47.9n
let events = length(event_edge)

tran 1p 48n 0 5p

let rail = v(vdd)[0]
let half = 0.5*rail
let band = 0.1*rail
let last = length(time) - 1
let before_last = last - 1
let above = v(q) gt half
let change = above[1,$&last] - above[0,$&before_last]
let later = time[1,$&last]

* captures
let passes = 1
let event = 0
while event lt events
    let from = event_edge[event]
    let until = event_end[event]
    let watched = (later ge from) and (later le until)
    let crossings = floor(mean(abs(change)*watched)*length(change) + 0.5)
    let passed = 0
    if crossings eq 1
        meas tran crossed when v(q)=$&half td=$&from cross=1
        let window = (time ge from) and (time le until)
        let inside = abs(v(q) - event_value[event]*rail) le band
        let entered = inside*window*(time gt crossed)
        let first_in = vecmin(time*entered + (1 - entered))
        let last_out = vecmax(time*(1 - inside)*window)
        let passed = (first_in lt 1) and (last_out lt first_in)
    end
    let passes = passes and passed
    let event = event + 1
end
let captures = passes

* write margins: X falls and S rises for a 1, the reverse for a 0
meas tran shut_r1 when v(xdut.c1)=$&half td=5.9n fall=1
meas tran shut_f0 when v(xdut.c2)=$&half td=7.9n fall=1
meas tran shut_f1 when v(xdut.c2)=$&half td=11.9n fall=1
meas tran shut_r0 when v(xdut.c1)=$&half td=13.9n fall=1
meas tran x_r1 when v(xdut.x)=$&half td=5.9n fall=1
meas tran s_r1 when v(xdut.s)=$&half td=5.9n rise=1
meas tran x_f0 when v(xdut.x)=$&half td=7.9n rise=1
meas tran s_f0 when v(xdut.s)=$&half td=7.9n fall=1
meas tran x_f1 when v(xdut.x)=$&half td=11.9n fall=1
meas tran s_f1 when v(xdut.s)=$&half td=11.9n rise=1
meas tran x_r0 when v(xdut.x)=$&half td=13.9n rise=1
meas tran s_r0 when v(xdut.s)=$&half td=13.9n fall=1
let write_x_r1 = shut_r1 - x_r1
let write_s_r1 = shut_r1 - s_r1
let write_x_f0 = shut_f0 - x_f0
let write_s_f0 = shut_f0 - s_f0
let write_x_f1 = shut_f1 - x_f1
let write_s_f1 = shut_f1 - s_f1
let write_x_r0 = shut_r0 - x_r0
let write_s_r0 = shut_r0 - s_r0
* Each element is set on its own, since compose reads a negative value
* after another as a difference and merges the two.
let writes = vector(8)
let writes[0] = write_x_r1
let writes[1] = write_s_r1
let writes[2] = write_x_f0
let writes[3] = write_s_f0
let writes[4] = write_x_f1
let writes[5] = write_s_f1
let writes[6] = write_x_r0
let writes[7] = write_s_r0
let write_margin = vecmin(writes)

echo figures
print captures write_margin
.endc

.end
