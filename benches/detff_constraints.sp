be_detff_1 hold and pulse width constraints
* ============================================================================
* detff_constraints.sp : be_detff_1 hold and shortest CLK phase
* ============================================================================

* signoff bench: the run supplies the models, .temp, vdd and the cell.
* Figures, in ps:
*   hold   the least time from a CLK edge to D leaving the captured value
*          from which every later time passes, worst of the four cases
*          hold_rise_d_rise ... hold_fall_d_fall, each printed too
*   pulse  the shortest CLK high or low phase from which every longer phase
*          passes, worst of pulse_high_d1 ... pulse_low_d0, each printed too
* A trial passes when, after the test edge's 50% point, Q crosses VDD/2
* once, to the captured value, with CLK to Q at most 1.10 times the
* settled delay, and then stays within 10% of VDD of the captured rail to
* the end of the run. The settled delay is CLK to Q of the same case with
* D held and the phase long. CLK and D ramps are 31 ps, 18.6 ps from 20 %
* to 80 %, and Q drives 23.4 fF, the load of the Liberty's constraints.
* Times are taken between 50 % crossings.

* stimulus
* CLK edges at 1, 2 and 4 ns, and a fourth at 4 ns + pulse_width; the
* edge at 4 ns is the test edge, a rise when test_rise = 1. D holds the
* old value until 3 ns, the captured value from 3 ns, and the old value
* again from 4 ns + hold_offset. The edges at 1 and 2 ns load the old
* value into both latches, so Q starts from it.
.param test_rise    = 1
.param captured     = 1
.param hold_offset  = 10n
.param pulse_width  = 10n
.param ramp         = 31p
.param clk_before   = {vdd*(1 - test_rise)}
.param clk_after    = {vdd*test_rise}
.param d_old        = {vdd*(1 - captured)}
.param d_new        = {vdd*captured}

* supplies
VDD vdd 0 {vdd}
VSS vss 0 0

* clock and data
VCLK clk 0 PWL(0 {clk_before}
+               {1n - ramp/2} {clk_before} {1n + ramp/2} {clk_after}
+               {2n - ramp/2} {clk_after} {2n + ramp/2} {clk_before}
+               {4n - ramp/2} {clk_before} {4n + ramp/2} {clk_after}
+               {4n + pulse_width - ramp/2} {clk_after} {4n + pulse_width + ramp/2} {clk_before})
VD d 0 PWL(0 {d_old}
+          {3n - ramp/2} {d_old} {3n + ramp/2} {d_new}
+          {4n + hold_offset - ramp/2} {d_new} {4n + hold_offset + ramp/2} {d_old})

* cell and load
xdut q clk d vdd vss be_detff_1
CQ q 0 23.4f

.control
set num_threads=1
set rndseed=1

* Each case first runs with D held and the phase long for its settled
* delay d0, then a bisection of 12 steps between a failing and a passing
* time follows two trials at those two ends:
*   hold   -400 ps (fails) to 1000 ps (passes), 0.34 ps apart at the end
*   pulse  40 ps (fails) to 1000 ps (passes), 0.23 ps apart at the end
* Push-out is not monotone in the time, because a D change or second edge
* that reaches the newly transparent latch while Q still moves slows Q.
* The search therefore goes on from the boundary up to 1.10 x d0 in steps
* of 20 ps, past which neither can move Q's crossing, and bisects again in
* 12 steps between the highest failing scan point and the next, which
* passes. A case prints its final passing end, or 1000 ps when the upper
* end or the top of the scan fails.

* search state, in the constant plot so that every run sees it
let trial = 0
let lowest = 0
let highest = 0
let passed = 0
let phase = 0
let step = 0
let top = 0
let start = 0
let pending = 0
let failing = 0
let first = 0
let trials = 0
let half = 0
let crossings = 0
let delay = 0
let settled = 0
let first_in = 0
let last_out = 0
let found = 0
let hold_worst = -1e6
let pulse_worst = -1e6
let case_index = 0
let case_figures = vector(8)

foreach figure_kind 1 2
    foreach rising 1 0
        foreach value 1 0
            * case
            alterparam test_rise = $rising
            alterparam captured = $value
            set edge = fall
            if $rising eq 1
                set edge = rise
            end
            if $figure_kind eq 1
                set case = hold_{$edge}_d_rise
                if $value eq 1
                    set case = hold_{$edge}_d_fall
                end
                let lowest = -400p
                let highest = 1000p
            else
                set case = pulse_low_d{$value}
                if $rising eq 1
                    set case = pulse_high_d{$value}
                end
                let lowest = 40p
                let highest = 1000p
            end

            * phases: 0 settled run, 1 bisection, 2 scan, 3 second bisection
            let phase = 0
            let step = 0
            let pending = 0
            let failing = -1
            let trials = 0
            let first = highest
            while phase lt 4
                alterparam hold_offset = 10n
                alterparam pulse_width = 10n
                if phase eq 1
                    if step eq 0
                        let trial = highest
                    else
                        if step eq 1
                            let trial = lowest
                        else
                            let trial = 0.5*(lowest + highest)
                        end
                    end
                end
                if phase eq 2
                    let trial = start + step*20p
                    if trial gt top
                        let trial = top
                    end
                end
                if phase eq 3
                    let trial = 0.5*(lowest + highest)
                end
                if phase gt 0
                    if $figure_kind eq 1
                        alterparam hold_offset = $&trial
                    else
                        alterparam pulse_width = $&trial
                    end
                end
                reset
                tran 1p 7n 0 10p
                let trials = trials + 1

                * one crossing after the test edge, and its time
                let half = 0.5*v(vdd)[0]
                let last = length(time) - 1
                let before_last = last - 1
                let above = v(q) gt half
                let change = above[1,$&last] - above[0,$&before_last]
                let watched = time[1,$&last] ge 4n
                let crossings = floor(mean(abs(change)*watched)*length(change) + 0.5)
                let delay = 1
                if crossings eq 1
                    meas tran crossed when v(q)=$&half td=4n cross=1
                    let delay = crossed - 4n
                end

                * into the band after the crossing, and there to the end
                let inside = abs(v(q) - $value*v(vdd)[0]) le 0.1*v(vdd)[0]
                let entered = inside*(time gt (4n + delay))
                let first_in = vecmin(time*entered + (1 - entered))
                let last_out = vecmax(time*(1 - inside))
                let passed = (crossings eq 1) and (first_in lt 1) and (last_out lt first_in)
                destroy

                * settled delay
                if phase eq 0
                    let settled = -1
                    if passed eq 1
                        let settled = delay
                    end
                    let top = 1.1*settled
                    let phase = 1
                    let step = -1
                else
                    let passed = passed and (delay le top)
                end

                * bisection, from its two ends
                if phase eq 1
                    if step eq 0
                        if passed eq 0
                            let lowest = highest
                            let phase = 4
                        end
                    else
                        if step eq 1
                            if passed eq 1
                                let highest = lowest
                                let step = 13
                            end
                        else
                            if step gt 1
                                if passed eq 1
                                    let highest = trial
                                else
                                    let lowest = trial
                                end
                            end
                        end
                    end
                    if step ge 13
                        let first = highest
                        let start = highest
                        let phase = 2
                        let step = 0
                        if start ge top
                            let phase = 4
                        end
                    end
                end

                * scan, keeping the highest failing point and the next
                if phase eq 2
                    if step gt 0
                        if passed eq 1
                            if pending eq 1
                                let highest = trial
                                let pending = 0
                            end
                        else
                            let lowest = trial
                            let failing = trial
                            let pending = 1
                        end
                        if trial ge top
                            let phase = 4
                            if failing gt -1
                                let phase = 3
                                let step = -1
                            end
                            if pending eq 1
                                let highest = 1000p
                                let phase = 4
                            end
                        end
                    end
                end

                * second bisection
                if phase eq 3
                    if step ge 0
                        if passed eq 1
                            let highest = trial
                        else
                            let lowest = trial
                        end
                    end
                    if step ge 11
                        let phase = 4
                    end
                end
                let step = step + 1
            end

            * case figure, ps
            let found = highest*1e12
            let $case = found
            print $case
            let case_figures[case_index] = found
            let case_index = case_index + 1
            let settled_ps = settled*1e12
            let first_ps = first*1e12
            let failing_ps = failing*1e12
            if failing gt -1
                echo "$case: $&trials trials, d0 $&settled_ps ps, first boundary $&first_ps ps, highest rejected scan point $&failing_ps ps"
            else
                echo "$case: $&trials trials, d0 $&settled_ps ps, first boundary $&first_ps ps, no rejected scan point"
            end
            if $figure_kind eq 1
                if found gt hold_worst
                    let hold_worst = found
                end
            else
                if found gt pulse_worst
                    let pulse_worst = found
                end
            end
        end
    end
end

* figures, cases in the order of the loops
let hold_rise_d_fall = case_figures[0]
let hold_rise_d_rise = case_figures[1]
let hold_fall_d_fall = case_figures[2]
let hold_fall_d_rise = case_figures[3]
let pulse_high_d1 = case_figures[4]
let pulse_high_d0 = case_figures[5]
let pulse_low_d1 = case_figures[6]
let pulse_low_d0 = case_figures[7]
let hold = hold_worst
let pulse = pulse_worst
echo figures
print hold_rise_d_rise hold_rise_d_fall hold_fall_d_rise hold_fall_d_fall
print pulse_high_d1 pulse_high_d0 pulse_low_d1 pulse_low_d0
print hold
print pulse
.endc

.end
