be_detff_tg_1 constraint sweep, one quantity a run
* ============================================================================
* detff_tg_sweep.sp : be_detff_tg_1 constraint boundary by sweep
* ============================================================================

* signoff bench: the run supplies the models, .temp, vdd, abstol, the cell
* and these .param values:
*   sweep_kind    1 setup, 2 hold, 3 pulse width
*   clock_after   CLK level after the tested edge; a pulse: 1 high, 0 low
*   data_new      D level after its edge (setup, hold)
*   clock_slew    CLK slew, 20 % to 80 % (ns)
*   data_slew     D slew, 20 % to 80 % (ns)
*   sweep_first   first offset or width (ps)
*   sweep_step    step (ps)
*   sweep_count   steps
*
* Each step is one search run of crates/charz/src/flop.rs at the table's
* first point: its stimulus, load, transient and criterion. A setup or
* hold offset runs from the D 50 % crossing to the CLK one; its CLK edge
* sits where flop.rs puts it for that point's window, +-first_half. A
* pulse width is tried with D at 1, then 0.
*
* Pass: every sample of Q from the deadline, reach after the end of the
* deciding CLK ramp, to the stop, stay later, lies within band of VDD of
* the expected rail. Each transient appends "step time_ps value pass" to
* sweep.txt: time the offset or width, value the level expected on Q,
* pass 1 or 0, or -1 where Q ends before the stop or has no sample from
* the deadline on.

* sweep
.csparam supply      = {vdd}
.csparam sweep_kind  = {sweep_kind}
.csparam clock_after = {clock_after}
.csparam data_new    = {data_new}
.csparam clock_slew  = {clock_slew}
.csparam data_slew   = {data_slew}
.csparam sweep_first = {sweep_first}
.csparam sweep_step  = {sweep_step}
.csparam sweep_count = {sweep_count}

* cell, supplies, sources, search load
xdut Q CLK D VDD VSS be_detff_tg_1
vvdd VDD 0 {vdd}
vvss VSS 0 0
vin_CLK CLK 0 pwl(0 0 1n 0)
vin_D   D   0 pwl(0 0 1n 0)
cload_Q Q   0 23.4f

.control
set num_threads=1

* flop.rs timing (ns)
let start      = 0.1
let gap        = 0.5
let reach      = 0.8
let stay       = 0.5
let first_half = 0.25
let step_share = 0.01

* capture band (V)
let band = 0.1*supply

* ramps, full swing (ns)
let rc = clock_slew/0.6
let rd = data_slew/0.6

* levels (V)
let clock_to   = clock_after*supply
let clock_from = supply - clock_to
let data_to    = data_new*supply
let data_from  = supply - data_to

* fixed times (ns)
let setup_need  = first_half + rd/2
let setup_centre = start + rc + gap + 0.5*(setup_need + rc/2 + abs(setup_need - rc/2))
let back        = start + rc + gap
let hold_need   = rd/2 + first_half
let hold_centre = back + rd + gap + 0.5*(hold_need + rc/2 + abs(hold_need - rc/2))
let change      = start + rc + gap
let pulse_edge  = change + rd + gap

* step state
let k          = 0
let trial      = 0
let trials     = 1 + (sweep_kind eq 3)
let shown      = 0
let at         = 0
let value      = 0
let edge_at    = 0
let deadline   = 0
let finish     = 0
let most       = 0
let tran_step  = 0
let tran_stop  = 0
let tran_most  = 0
let peak       = 0
let rail       = 0
let samples    = 0
let last_time  = 0
let late_count = 0
let worst      = 0
let passed     = 0
let c1 = 0
let c2 = 0
let c3 = 0
let c4 = 0
let c5 = 0
let c6 = 0
let d1 = 0
let d2 = 0
let d3 = 0
let d4 = 0
let high_level = 0
let low_level  = 0
let value_from = 0
let value_to   = 0

while k lt sweep_count
    let shown = sweep_first + k*sweep_step
    let at = shown*1e-3
    let trial = 0
    while trial lt trials
        * stimulus
        if sweep_kind eq 1
            let value = data_new
            let c1 = start*1e-9
            let c2 = (start + rc)*1e-9
            let c3 = (setup_centre - rc/2)*1e-9
            let c4 = (setup_centre + rc/2)*1e-9
            let d1 = (setup_centre - at - rd/2)*1e-9
            let d2 = (setup_centre - at + rd/2)*1e-9
            alter @vin_CLK[pwl] = [ 0 $&clock_to $&c1 $&clock_to $&c2 $&clock_from $&c3 $&clock_from $&c4 $&clock_to ]
            alter @vin_D[pwl] = [ 0 $&data_from $&d1 $&data_from $&d2 $&data_to ]
            let edge_at = setup_centre - rc/2
            let deadline = setup_centre + rc/2 + reach
        end
        if sweep_kind eq 2
            let value = 1 - data_new
            let c1 = start*1e-9
            let c2 = (start + rc)*1e-9
            let c3 = (hold_centre - rc/2)*1e-9
            let c4 = (hold_centre + rc/2)*1e-9
            let d1 = back*1e-9
            let d2 = (back + rd)*1e-9
            let d3 = (hold_centre + at - rd/2)*1e-9
            let d4 = (hold_centre + at + rd/2)*1e-9
            alter @vin_CLK[pwl] = [ 0 $&clock_to $&c1 $&clock_to $&c2 $&clock_from $&c3 $&clock_from $&c4 $&clock_to ]
            alter @vin_D[pwl] = [ 0 $&data_to $&d1 $&data_to $&d2 $&data_from $&d3 $&data_from $&d4 $&data_to ]
            let edge_at = hold_centre - rc/2
            let deadline = hold_centre + rc/2 + reach
        end
        if sweep_kind eq 3
            * D at 1 on the first run, 0 on the second
            let value = 1 - trial
            let high_level = clock_after*supply
            let low_level  = supply - high_level
            let value_to   = value*supply
            let value_from = supply - value_to
            let c1 = start*1e-9
            let c2 = (start + rc)*1e-9
            let c3 = pulse_edge*1e-9
            let c6 = (pulse_edge + at + rc)*1e-9
            let d1 = change*1e-9
            let d2 = (change + rd)*1e-9
            alter @vin_D[pwl] = [ 0 $&value_from $&d1 $&value_from $&d2 $&value_to ]
            if at gt rc + 1e-6
                * plateau
                let c4 = (pulse_edge + rc)*1e-9
                let c5 = (pulse_edge + at)*1e-9
                alter @vin_CLK[pwl] = [ 0 $&high_level $&c1 $&high_level $&c2 $&low_level $&c3 $&low_level $&c4 $&high_level $&c5 $&high_level $&c6 $&low_level ]
            else
                if at lt rc - 1e-6
                    * turns back short of the rail
                    let c4 = (pulse_edge + (rc + at)/2)*1e-9
                    let peak = low_level + (high_level - low_level)*(rc + at)/(2*rc)
                    alter @vin_CLK[pwl] = [ 0 $&high_level $&c1 $&high_level $&c2 $&low_level $&c3 $&low_level $&c4 $&peak $&c6 $&low_level ]
                else
                    * touches the rail
                    let c4 = (pulse_edge + rc)*1e-9
                    alter @vin_CLK[pwl] = [ 0 $&high_level $&c1 $&high_level $&c2 $&low_level $&c3 $&low_level $&c4 $&high_level $&c6 $&low_level ]
                end
            end
            let edge_at = pulse_edge
            let deadline = pulse_edge + rc + at + reach
        end

        * transient
        let finish = deadline + stay
        let most = (finish - edge_at)*step_share
        let tran_step = most*1e-10
        let tran_stop = finish*1e-9
        let tran_most = most*1e-9
        tran $&tran_step $&tran_stop 0 $&tran_most

        * judge
        let rail = value*supply
        let samples = length(time)
        let last_time = time[samples - 1]
        let late_count = mean(time ge deadline*1e-9)*samples
        let worst = vecmax(abs(v(q) - rail)*(time ge deadline*1e-9))
        let passed = worst le band
        if last_time lt tran_stop*(1 - 1e-6)
            let passed = -1
        end
        if late_count lt 0.5
            let passed = -1
        end
        echo "$&k $&shown $&value $&passed" >> sweep.txt
        destroy all
        let trial = trial + 1
    end
    let k = k + 1
end
quit
.endc

.end
