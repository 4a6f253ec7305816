be_detff_1 windows and Q while CLK is steady
* ============================================================================
* detff_levels.sp : be_detff_1 with CLK held at each level
* ============================================================================

* signoff bench: the run supplies the models, .temp, vdd and the cell.
* With the cell's taps both windows close while CLK is steady, and Q holds.
* With the delayed taps exchanged (C1 = NOR(t1, t3), C2 = NOR(t0, t4)) each
* window stays open for a whole phase, and Q follows D.
* Figures:
*   level_c1    C1 in the middle of the high phase (V)
*   level_c2    C2 in the middle of the low phase (V)
*   follows_high  1 when Q equals D 3.5 ns after each of the three D
*                 changes of the high phase, within 10 % of VDD; else 0
*   follows_low   the same in the low phase

* stimulus
* CLK rises at 2 ns and falls at 20 ns, with 31 ps ramps. D is 0 at both
* edges and changes at 6, 10, 14 and 18 ns and at 26, 30 and 34 ns.
.param ramp = 31p

* supplies
VDD vdd 0 {vdd}
VSS vss 0 0

* clock and data
VCLK clk 0 PWL(0 0 {2n - ramp/2} 0 {2n + ramp/2} {vdd} {20n - ramp/2} {vdd} {20n + ramp/2} 0)
VD d 0 PWL(0 0 {6n - ramp/2} 0 {6n + ramp/2} {vdd} {10n - ramp/2} {vdd} {10n + ramp/2} 0
+          {14n - ramp/2} 0 {14n + ramp/2} {vdd} {18n - ramp/2} {vdd} {18n + ramp/2} 0
+          {26n - ramp/2} 0 {26n + ramp/2} {vdd} {30n - ramp/2} {vdd} {30n + ramp/2} 0
+          {34n - ramp/2} 0 {34n + ramp/2} {vdd})

* cell and load
xdut q clk d vdd vss be_detff_1
CQ q 0 23.4f

.control
set num_threads=1
set rndseed=1
tran 1p 38n 0 10p

let rail = v(vdd)[0]
meas tran middle_c1 find v(xdut.c1) at=11n
meas tran middle_c2 find v(xdut.c2) at=29n
let level_c1 = middle_c1
let level_c2 = middle_c2

* Q against D after each change
compose changes values 6n 10n 14n 26n 30n 34n
let follows_high = 1
let follows_low = 1
let index = 0
while index lt 6
    let sample = changes[index] + 3.5n
    meas tran seen_q find v(q) at=$&sample
    meas tran seen_d find v(d) at=$&sample
    if abs(seen_q - seen_d) gt 0.1*rail
        if index lt 3
            let follows_high = 0
        else
            let follows_low = 0
        end
    end
    let index = index + 1
end

echo figures
print level_c1 level_c2 follows_high follows_low
.endc

.end
