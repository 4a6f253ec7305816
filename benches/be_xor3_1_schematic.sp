be_xor3_1 schematic truth table and delays
* ============================================================================
* be_xor3_1_schematic.sp : be_xor3_1 schematic at one corner
* ============================================================================

* Run from a run folder that holds corner.inc (model section, vdd, .temp)
* and be_xor3_1.spice; benches/schematic.sh writes both.

* cell description for benches/schematic.sh
* bench ports   X A B C VDD VSS
* bench inputs  A B C
* bench expect  X = A ^ B ^ C
* bench check   C rise 32n X fall

* corner and cell
.include corner.inc
.include be_xor3_1.spice

* supplies
VDD vdd 0 {vdd}
VSS vss 0 0

* inputs
* One 2 ns step per vector, ABC:
*   000 100 000 010 110 010 000 001 101 001 011 111 101
*       111 110 100 101 100 110 111 011 010 011 001 000
* The walk crosses every edge of the input cube once in each direction, so
* each input rises and falls in all four side states. Edges are 166.67 ps
* linear ramps, 100 ps from 20 % to 80 %.
VA a 0 PWL(0 0 2n 0 2.16667n {vdd} 4n {vdd} 4.16667n 0 8n 0 8.16667n {vdd} 10n {vdd} 10.16667n 0 16n 0 16.16667n {vdd} 18n {vdd} 18.16667n 0 22n 0 22.16667n {vdd} 40n {vdd} 40.16667n 0)
VB b 0 PWL(0 0 6n 0 6.16667n {vdd} 12n {vdd} 12.16667n 0 20n 0 20.16667n {vdd} 24n {vdd} 24.16667n 0 26n 0 26.16667n {vdd} 30n {vdd} 30.16667n 0 36n 0 36.16667n {vdd} 46n {vdd} 46.16667n 0)
VC c 0 PWL(0 0 14n 0 14.16667n {vdd} 28n {vdd} 28.16667n 0 32n 0 32.16667n {vdd} 34n {vdd} 34.16667n 0 38n 0 38.16667n {vdd} 42n {vdd} 42.16667n 0 44n 0 44.16667n {vdd} 48n {vdd} 48.16667n 0)

* cell and load
XDUT x a b c vdd vss be_xor3_1
CX x 0 10f

.control
set num_threads=1
set rndseed=1
tran 10p 50n 0 5p

let supply = v(vdd)[0]
let half = 0.5*supply

* settled X, 0.1 ns before each step ends
meas tran level_00 find v(x) at=1.9n
meas tran level_01 find v(x) at=3.9n
meas tran level_02 find v(x) at=5.9n
meas tran level_03 find v(x) at=7.9n
meas tran level_04 find v(x) at=9.9n
meas tran level_05 find v(x) at=11.9n
meas tran level_06 find v(x) at=13.9n
meas tran level_07 find v(x) at=15.9n
meas tran level_08 find v(x) at=17.9n
meas tran level_09 find v(x) at=19.9n
meas tran level_10 find v(x) at=21.9n
meas tran level_11 find v(x) at=23.9n
meas tran level_12 find v(x) at=25.9n
meas tran level_13 find v(x) at=27.9n
meas tran level_14 find v(x) at=29.9n
meas tran level_15 find v(x) at=31.9n
meas tran level_16 find v(x) at=33.9n
meas tran level_17 find v(x) at=35.9n
meas tran level_18 find v(x) at=37.9n
meas tran level_19 find v(x) at=39.9n
meas tran level_20 find v(x) at=41.9n
meas tran level_21 find v(x) at=43.9n
meas tran level_22 find v(x) at=45.9n
meas tran level_23 find v(x) at=47.9n
meas tran level_24 find v(x) at=49.9n

* input to X delay per step
meas tran delay_01 trig v(a) val=$&half rise=1 td=2n targ v(x) val=$&half rise=1 td=2n
meas tran delay_02 trig v(a) val=$&half fall=1 td=4n targ v(x) val=$&half fall=1 td=4n
meas tran delay_03 trig v(b) val=$&half rise=1 td=6n targ v(x) val=$&half rise=1 td=6n
meas tran delay_04 trig v(a) val=$&half rise=1 td=8n targ v(x) val=$&half fall=1 td=8n
meas tran delay_05 trig v(a) val=$&half fall=1 td=10n targ v(x) val=$&half rise=1 td=10n
meas tran delay_06 trig v(b) val=$&half fall=1 td=12n targ v(x) val=$&half fall=1 td=12n
meas tran delay_07 trig v(c) val=$&half rise=1 td=14n targ v(x) val=$&half rise=1 td=14n
meas tran delay_08 trig v(a) val=$&half rise=1 td=16n targ v(x) val=$&half fall=1 td=16n
meas tran delay_09 trig v(a) val=$&half fall=1 td=18n targ v(x) val=$&half rise=1 td=18n
meas tran delay_10 trig v(b) val=$&half rise=1 td=20n targ v(x) val=$&half fall=1 td=20n
meas tran delay_11 trig v(a) val=$&half rise=1 td=22n targ v(x) val=$&half rise=1 td=22n
meas tran delay_12 trig v(b) val=$&half fall=1 td=24n targ v(x) val=$&half fall=1 td=24n
meas tran delay_13 trig v(b) val=$&half rise=1 td=26n targ v(x) val=$&half rise=1 td=26n
meas tran delay_14 trig v(c) val=$&half fall=1 td=28n targ v(x) val=$&half fall=1 td=28n
meas tran delay_15 trig v(b) val=$&half fall=1 td=30n targ v(x) val=$&half rise=1 td=30n
meas tran delay_16 trig v(c) val=$&half rise=1 td=32n targ v(x) val=$&half fall=1 td=32n
meas tran delay_17 trig v(c) val=$&half fall=1 td=34n targ v(x) val=$&half rise=1 td=34n
meas tran delay_18 trig v(b) val=$&half rise=1 td=36n targ v(x) val=$&half fall=1 td=36n
meas tran delay_19 trig v(c) val=$&half rise=1 td=38n targ v(x) val=$&half rise=1 td=38n
meas tran delay_20 trig v(a) val=$&half fall=1 td=40n targ v(x) val=$&half fall=1 td=40n
meas tran delay_21 trig v(c) val=$&half fall=1 td=42n targ v(x) val=$&half rise=1 td=42n
meas tran delay_22 trig v(c) val=$&half rise=1 td=44n targ v(x) val=$&half fall=1 td=44n
meas tran delay_23 trig v(b) val=$&half fall=1 td=46n targ v(x) val=$&half rise=1 td=46n
meas tran delay_24 trig v(c) val=$&half fall=1 td=48n targ v(x) val=$&half fall=1 td=48n

* delay check wave
* C and X from 31.9 to 33.9 ns, around the C rise at 32 ns (100 to 101,
* X falls, delay_16), to wave_c_rise_32ns.txt in the run folder;
* benches/schematic.sh takes this delay again from the samples.
let after_start = time ge 31.9n
let before_end = time le 33.9n
let window_first = floor(length(time)*(1 - mean(after_start)) + 0.5)
let window_last = floor(length(time)*mean(before_end) + 0.5) - 1
let wave_time = time[window_first,window_last]
let wave_c = v(c)[window_first,window_last]
let wave_x = v(x)[window_first,window_last]
setscale wave_c wave_time
setscale wave_x wave_time
set wr_singlescale
set wr_vecnames
set numdgt=12
wrdata wave_c_rise_32ns.txt wave_c wave_x

* settled X range per vector
let x_000_min = min(min(level_00, level_02), min(level_06, level_24))
let x_000_max = max(max(level_00, level_02), max(level_06, level_24))
let x_100_min = min(min(level_01, level_15), level_17)
let x_100_max = max(max(level_01, level_15), level_17)
let x_010_min = min(min(level_03, level_05), level_21)
let x_010_max = max(max(level_03, level_05), level_21)
let x_110_min = min(min(level_04, level_14), level_18)
let x_110_max = max(max(level_04, level_14), level_18)
let x_001_min = min(min(level_07, level_09), level_23)
let x_001_max = max(max(level_07, level_09), level_23)
let x_101_min = min(min(level_08, level_12), level_16)
let x_101_max = max(max(level_08, level_12), level_16)
let x_011_min = min(min(level_10, level_20), level_22)
let x_011_max = max(max(level_10, level_20), level_22)
let x_111_min = min(min(level_11, level_13), level_19)
let x_111_max = max(max(level_11, level_13), level_19)

* worst delay per input and X edge
let a_to_x_rise = max(max(delay_01, delay_05), max(delay_09, delay_11))
let a_to_x_fall = max(max(delay_02, delay_04), max(delay_08, delay_20))
let b_to_x_rise = max(max(delay_03, delay_13), max(delay_15, delay_23))
let b_to_x_fall = max(max(delay_06, delay_10), max(delay_12, delay_18))
let c_to_x_rise = max(max(delay_07, delay_17), max(delay_19, delay_21))
let c_to_x_fall = max(max(delay_14, delay_16), max(delay_22, delay_24))

* delay check transition
let c_to_x_fall_first = delay_16

* figures
echo
echo figures
print supply
print x_000_min
print x_000_max
print x_100_min
print x_100_max
print x_010_min
print x_010_max
print x_110_min
print x_110_max
print x_001_min
print x_001_max
print x_101_min
print x_101_max
print x_011_min
print x_011_max
print x_111_min
print x_111_max
print a_to_x_rise
print a_to_x_fall
print b_to_x_rise
print b_to_x_fall
print c_to_x_rise
print c_to_x_fall
print c_to_x_fall_first
.endc

.end
