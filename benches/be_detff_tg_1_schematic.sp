be_detff_tg_1 schematic captures and CLK to Q delays
* ============================================================================
* be_detff_tg_1_schematic.sp : be_detff_tg_1 captures on both CLK edges
* ============================================================================

* Run from a run folder that holds corner.inc (model section, vdd, .temp)
* and be_detff_tg_1.spice; benches/schematic.sh writes both.

* cell description for benches/schematic.sh
* bench ports   Q CLK D VDD VSS
* bench clock   CLK
* bench inputs  D
* bench expect  Q = D
* bench edges   1 0 0 1 1 0 1 0 0 0 1 1 1 0 0 1 0 1 1 0
* bench runs    sharp slow
* bench spacing 16n
* bench check   CLK rise 112n Q rise

* corner and cell
.include corner.inc
.include be_detff_tg_1.spice

* timing
* CLK edge k starts at k x 16 ns, the first a rise; a run ends after edge
* 20. The sharp run ramps CLK over 31 ps (18.6 ps from 20 % to 80 %), the
* slow run over 4.179 ns (2.5074 ns), the ends of the characteriser's
* slew range.
.param half_period = 16n
.param clk_ramp    = 31p

* supplies
VDD vdd 0 {vdd}
VSS vss 0 0

* clock
VCLK clk 0 PULSE(0 {vdd} {half_period} {clk_ramp} {clk_ramp} {half_period - clk_ramp} {2*half_period})

* data
* D takes the value of the next edge 10 ns into each phase, over 31 ps,
* and holds where two edges capture the same value, so the edges capture
*   edge  1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20
*   D     1 0 0 1 1 0 1 0 0 0  1  1  1  0  0  1  0  1  1  0
* and Q rises, falls and holds both values at rising and falling edges.
VD d 0 PWL(0 {vdd} 26n {vdd} 26.031n 0 58n 0 58.031n {vdd} 90n {vdd} 90.031n 0 106n 0 106.031n {vdd}
+          122n {vdd} 122.031n 0 170n 0 170.031n {vdd} 218n {vdd} 218.031n 0 250n 0 250.031n {vdd}
+          266n {vdd} 266.031n 0 282n 0 282.031n {vdd} 314n {vdd} 314.031n 0)

* cell and load
XDUT q clk d vdd vss be_detff_tg_1
CQ q 0 10f

.control
set num_threads=1
set rndseed=1

let run_index = 0
foreach ramp 31p 4.179n
    if run_index eq 0
        set run = sharp
    else
        set run = slow
    end
    alterparam clk_ramp = $ramp
    reset
    tran 10p 336n 0 20p

    let supply = v(vdd)[0]
    let half = 0.5*supply
    if run_index eq 0
        echo
        echo figures
        print supply
    end

    * per edge
    * D at the CLK crossing, Q from 6 ns after the edge starts to 0.5 ns
    * before the next, and the CLK to Q delay where D differs from the
    * previous edge's
    let edge = 1
    while edge le 20
        let from = edge*16n + 6n
        let to = edge*16n + 15.5n
        let before = edge*16n - 0.5n
        meas tran {$run}_d_at_$&edge find v(d) when v(clk)=$&half cross=$&edge
        meas tran {$run}_q_low_$&edge min v(q) from=$&from to=$&to
        meas tran {$run}_q_high_$&edge max v(q) from=$&from to=$&to
        let {$run}_d_{$&edge} = {$run}_d_at_$&edge
        let {$run}_q_{$&edge}_min = {$run}_q_low_$&edge
        let {$run}_q_{$&edge}_max = {$run}_q_high_$&edge
        print {$run}_d_{$&edge}
        print {$run}_q_{$&edge}_min
        print {$run}_q_{$&edge}_max
        if edge gt 1
            let step = abs({$run}_d_at_$&edge - {$run}_d_at_$&previous)
            if step gt half
                meas tran {$run}_delay_$&edge trig v(clk) val=$&half cross=1 td=$&before targ v(q) val=$&half cross=1 td=$&before
                let {$run}_clk_to_q_{$&edge} = {$run}_delay_$&edge
                print {$run}_clk_to_q_{$&edge}
            end
        end
        let previous = edge
        let edge = edge + 1
    end

    * delay check wave
    * CLK and Q of the sharp run from 111.9 to 113.9 ns, around edge 7
    * (CLK rises, D = 1 after 0, Q rises, sharp_clk_to_q_7), to
    * wave_clk_rise_112ns.txt in the run folder; benches/schematic.sh takes
    * this delay again from the samples.
    if run_index eq 0
        let after_start = time ge 111.9n
        let before_end = time le 113.9n
        let window_first = floor(length(time)*(1 - mean(after_start)) + 0.5)
        let window_last = floor(length(time)*mean(before_end) + 0.5) - 1
        let wave_time = time[window_first,window_last]
        let wave_clk = v(clk)[window_first,window_last]
        let wave_q = v(q)[window_first,window_last]
        setscale wave_clk wave_time
        setscale wave_q wave_time
        set wr_singlescale
        set wr_vecnames
        set numdgt=12
        wrdata wave_clk_rise_112ns.txt wave_clk wave_q
        set numdgt=7
    end
    let run_index = run_index + 1
end
.endc

.end
