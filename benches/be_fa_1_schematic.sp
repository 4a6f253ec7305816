be_fa_1 schematic truth table and delays
* ============================================================================
* be_fa_1_schematic.sp : be_fa_1 schematic at one corner
* ============================================================================

* Run from a run folder that holds corner.inc (model section, vdd, .temp)
* and be_fa_1.spice; benches/schematic.sh writes both.

* cell description for benches/schematic.sh
* bench ports   CO S A B CI VDD VSS
* bench inputs  A B CI
* bench expect  CO = A & B | CI & (A | B)
* bench expect  S  = A ^ B ^ CI
* bench check   CI rise 32n CO rise

* corner and cell
.include corner.inc
.include be_fa_1.spice

* supplies
VDD vdd 0 {vdd}
VSS vss 0 0

* inputs
* One 2 ns step per vector, A B CI:
*   000 100 000 010 110 010 000 001 101 001 011 111 101
*       111 110 100 101 100 110 111 011 010 011 001 000
* The walk crosses every edge of the input cube once in each direction, so
* each input rises and falls in all four side states. Edges are 166.67 ps
* linear ramps, 100 ps from 20 % to 80 %.
VA  a  0 PWL(0 0 2n 0 2.16667n {vdd} 4n {vdd} 4.16667n 0 8n 0 8.16667n {vdd} 10n {vdd} 10.16667n 0 16n 0 16.16667n {vdd} 18n {vdd} 18.16667n 0 22n 0 22.16667n {vdd} 40n {vdd} 40.16667n 0)
VB  b  0 PWL(0 0 6n 0 6.16667n {vdd} 12n {vdd} 12.16667n 0 20n 0 20.16667n {vdd} 24n {vdd} 24.16667n 0 26n 0 26.16667n {vdd} 30n {vdd} 30.16667n 0 36n 0 36.16667n {vdd} 46n {vdd} 46.16667n 0)
VCI ci 0 PWL(0 0 14n 0 14.16667n {vdd} 28n {vdd} 28.16667n 0 32n 0 32.16667n {vdd} 34n {vdd} 34.16667n 0 38n 0 38.16667n {vdd} 42n {vdd} 42.16667n 0 44n 0 44.16667n {vdd} 48n {vdd} 48.16667n 0)

* cell and loads
XDUT co s a b ci vdd vss be_fa_1
CCO co 0 10f
CS  s  0 10f

.control
set num_threads=1
set rndseed=1
tran 10p 50n 0 5p

let supply = v(vdd)[0]
let half = 0.5*supply

* settled CO, 0.1 ns before each step ends
meas tran co_level_00 find v(co) at=1.9n
meas tran co_level_01 find v(co) at=3.9n
meas tran co_level_02 find v(co) at=5.9n
meas tran co_level_03 find v(co) at=7.9n
meas tran co_level_04 find v(co) at=9.9n
meas tran co_level_05 find v(co) at=11.9n
meas tran co_level_06 find v(co) at=13.9n
meas tran co_level_07 find v(co) at=15.9n
meas tran co_level_08 find v(co) at=17.9n
meas tran co_level_09 find v(co) at=19.9n
meas tran co_level_10 find v(co) at=21.9n
meas tran co_level_11 find v(co) at=23.9n
meas tran co_level_12 find v(co) at=25.9n
meas tran co_level_13 find v(co) at=27.9n
meas tran co_level_14 find v(co) at=29.9n
meas tran co_level_15 find v(co) at=31.9n
meas tran co_level_16 find v(co) at=33.9n
meas tran co_level_17 find v(co) at=35.9n
meas tran co_level_18 find v(co) at=37.9n
meas tran co_level_19 find v(co) at=39.9n
meas tran co_level_20 find v(co) at=41.9n
meas tran co_level_21 find v(co) at=43.9n
meas tran co_level_22 find v(co) at=45.9n
meas tran co_level_23 find v(co) at=47.9n
meas tran co_level_24 find v(co) at=49.9n

* settled S
meas tran s_level_00 find v(s) at=1.9n
meas tran s_level_01 find v(s) at=3.9n
meas tran s_level_02 find v(s) at=5.9n
meas tran s_level_03 find v(s) at=7.9n
meas tran s_level_04 find v(s) at=9.9n
meas tran s_level_05 find v(s) at=11.9n
meas tran s_level_06 find v(s) at=13.9n
meas tran s_level_07 find v(s) at=15.9n
meas tran s_level_08 find v(s) at=17.9n
meas tran s_level_09 find v(s) at=19.9n
meas tran s_level_10 find v(s) at=21.9n
meas tran s_level_11 find v(s) at=23.9n
meas tran s_level_12 find v(s) at=25.9n
meas tran s_level_13 find v(s) at=27.9n
meas tran s_level_14 find v(s) at=29.9n
meas tran s_level_15 find v(s) at=31.9n
meas tran s_level_16 find v(s) at=33.9n
meas tran s_level_17 find v(s) at=35.9n
meas tran s_level_18 find v(s) at=37.9n
meas tran s_level_19 find v(s) at=39.9n
meas tran s_level_20 find v(s) at=41.9n
meas tran s_level_21 find v(s) at=43.9n
meas tran s_level_22 find v(s) at=45.9n
meas tran s_level_23 find v(s) at=47.9n
meas tran s_level_24 find v(s) at=49.9n

* input to CO delay per step
* CO moves in 12 of the 24 steps, those where the other two inputs differ
meas tran co_delay_04 trig v(a)  val=$&half rise=1 td=8n  targ v(co) val=$&half rise=1 td=8n
meas tran co_delay_05 trig v(a)  val=$&half fall=1 td=10n targ v(co) val=$&half fall=1 td=10n
meas tran co_delay_08 trig v(a)  val=$&half rise=1 td=16n targ v(co) val=$&half rise=1 td=16n
meas tran co_delay_09 trig v(a)  val=$&half fall=1 td=18n targ v(co) val=$&half fall=1 td=18n
meas tran co_delay_10 trig v(b)  val=$&half rise=1 td=20n targ v(co) val=$&half rise=1 td=20n
meas tran co_delay_15 trig v(b)  val=$&half fall=1 td=30n targ v(co) val=$&half fall=1 td=30n
meas tran co_delay_16 trig v(ci) val=$&half rise=1 td=32n targ v(co) val=$&half rise=1 td=32n
meas tran co_delay_17 trig v(ci) val=$&half fall=1 td=34n targ v(co) val=$&half fall=1 td=34n
meas tran co_delay_18 trig v(b)  val=$&half rise=1 td=36n targ v(co) val=$&half rise=1 td=36n
meas tran co_delay_21 trig v(ci) val=$&half fall=1 td=42n targ v(co) val=$&half fall=1 td=42n
meas tran co_delay_22 trig v(ci) val=$&half rise=1 td=44n targ v(co) val=$&half rise=1 td=44n
meas tran co_delay_23 trig v(b)  val=$&half fall=1 td=46n targ v(co) val=$&half fall=1 td=46n

* input to S delay per step
meas tran s_delay_01  trig v(a)  val=$&half rise=1 td=2n  targ v(s) val=$&half rise=1 td=2n
meas tran s_delay_02  trig v(a)  val=$&half fall=1 td=4n  targ v(s) val=$&half fall=1 td=4n
meas tran s_delay_03  trig v(b)  val=$&half rise=1 td=6n  targ v(s) val=$&half rise=1 td=6n
meas tran s_delay_04  trig v(a)  val=$&half rise=1 td=8n  targ v(s) val=$&half fall=1 td=8n
meas tran s_delay_05  trig v(a)  val=$&half fall=1 td=10n targ v(s) val=$&half rise=1 td=10n
meas tran s_delay_06  trig v(b)  val=$&half fall=1 td=12n targ v(s) val=$&half fall=1 td=12n
meas tran s_delay_07  trig v(ci) val=$&half rise=1 td=14n targ v(s) val=$&half rise=1 td=14n
meas tran s_delay_08  trig v(a)  val=$&half rise=1 td=16n targ v(s) val=$&half fall=1 td=16n
meas tran s_delay_09  trig v(a)  val=$&half fall=1 td=18n targ v(s) val=$&half rise=1 td=18n
meas tran s_delay_10  trig v(b)  val=$&half rise=1 td=20n targ v(s) val=$&half fall=1 td=20n
meas tran s_delay_11  trig v(a)  val=$&half rise=1 td=22n targ v(s) val=$&half rise=1 td=22n
meas tran s_delay_12  trig v(b)  val=$&half fall=1 td=24n targ v(s) val=$&half fall=1 td=24n
meas tran s_delay_13  trig v(b)  val=$&half rise=1 td=26n targ v(s) val=$&half rise=1 td=26n
meas tran s_delay_14  trig v(ci) val=$&half fall=1 td=28n targ v(s) val=$&half fall=1 td=28n
meas tran s_delay_15  trig v(b)  val=$&half fall=1 td=30n targ v(s) val=$&half rise=1 td=30n
meas tran s_delay_16  trig v(ci) val=$&half rise=1 td=32n targ v(s) val=$&half fall=1 td=32n
meas tran s_delay_17  trig v(ci) val=$&half fall=1 td=34n targ v(s) val=$&half rise=1 td=34n
meas tran s_delay_18  trig v(b)  val=$&half rise=1 td=36n targ v(s) val=$&half fall=1 td=36n
meas tran s_delay_19  trig v(ci) val=$&half rise=1 td=38n targ v(s) val=$&half rise=1 td=38n
meas tran s_delay_20  trig v(a)  val=$&half fall=1 td=40n targ v(s) val=$&half fall=1 td=40n
meas tran s_delay_21  trig v(ci) val=$&half fall=1 td=42n targ v(s) val=$&half rise=1 td=42n
meas tran s_delay_22  trig v(ci) val=$&half rise=1 td=44n targ v(s) val=$&half fall=1 td=44n
meas tran s_delay_23  trig v(b)  val=$&half fall=1 td=46n targ v(s) val=$&half rise=1 td=46n
meas tran s_delay_24  trig v(ci) val=$&half fall=1 td=48n targ v(s) val=$&half fall=1 td=48n

* delay check wave
* CI and CO from 31.9 to 33.9 ns, around the CI rise at 32 ns (100 to 101,
* CO rises, co_delay_16), to wave_ci_rise_32ns.txt in the run folder;
* benches/schematic.sh takes this delay again from the samples.
let after_start = time ge 31.9n
let before_end = time le 33.9n
let window_first = floor(length(time)*(1 - mean(after_start)) + 0.5)
let window_last = floor(length(time)*mean(before_end) + 0.5) - 1
let wave_time = time[window_first,window_last]
let wave_ci = v(ci)[window_first,window_last]
let wave_co = v(co)[window_first,window_last]
setscale wave_ci wave_time
setscale wave_co wave_time
set wr_singlescale
set wr_vecnames
set numdgt=12
wrdata wave_ci_rise_32ns.txt wave_ci wave_co

* settled range per vector
let co_000_min = min(min(co_level_00, co_level_02), min(co_level_06, co_level_24))
let co_000_max = max(max(co_level_00, co_level_02), max(co_level_06, co_level_24))
let co_100_min = min(min(co_level_01, co_level_15), co_level_17)
let co_100_max = max(max(co_level_01, co_level_15), co_level_17)
let co_010_min = min(min(co_level_03, co_level_05), co_level_21)
let co_010_max = max(max(co_level_03, co_level_05), co_level_21)
let co_110_min = min(min(co_level_04, co_level_14), co_level_18)
let co_110_max = max(max(co_level_04, co_level_14), co_level_18)
let co_001_min = min(min(co_level_07, co_level_09), co_level_23)
let co_001_max = max(max(co_level_07, co_level_09), co_level_23)
let co_101_min = min(min(co_level_08, co_level_12), co_level_16)
let co_101_max = max(max(co_level_08, co_level_12), co_level_16)
let co_011_min = min(min(co_level_10, co_level_20), co_level_22)
let co_011_max = max(max(co_level_10, co_level_20), co_level_22)
let co_111_min = min(min(co_level_11, co_level_13), co_level_19)
let co_111_max = max(max(co_level_11, co_level_13), co_level_19)
let s_000_min = min(min(s_level_00, s_level_02), min(s_level_06, s_level_24))
let s_000_max = max(max(s_level_00, s_level_02), max(s_level_06, s_level_24))
let s_100_min = min(min(s_level_01, s_level_15), s_level_17)
let s_100_max = max(max(s_level_01, s_level_15), s_level_17)
let s_010_min = min(min(s_level_03, s_level_05), s_level_21)
let s_010_max = max(max(s_level_03, s_level_05), s_level_21)
let s_110_min = min(min(s_level_04, s_level_14), s_level_18)
let s_110_max = max(max(s_level_04, s_level_14), s_level_18)
let s_001_min = min(min(s_level_07, s_level_09), s_level_23)
let s_001_max = max(max(s_level_07, s_level_09), s_level_23)
let s_101_min = min(min(s_level_08, s_level_12), s_level_16)
let s_101_max = max(max(s_level_08, s_level_12), s_level_16)
let s_011_min = min(min(s_level_10, s_level_20), s_level_22)
let s_011_max = max(max(s_level_10, s_level_20), s_level_22)
let s_111_min = min(min(s_level_11, s_level_13), s_level_19)
let s_111_max = max(max(s_level_11, s_level_13), s_level_19)

* worst delay per input and output edge
let a_to_co_rise  = max(co_delay_04, co_delay_08)
let a_to_co_fall  = max(co_delay_05, co_delay_09)
let b_to_co_rise  = max(co_delay_10, co_delay_18)
let b_to_co_fall  = max(co_delay_15, co_delay_23)
let ci_to_co_rise = max(co_delay_16, co_delay_22)
let ci_to_co_fall = max(co_delay_17, co_delay_21)
let a_to_s_rise   = max(max(s_delay_01, s_delay_05), max(s_delay_09, s_delay_11))
let a_to_s_fall   = max(max(s_delay_02, s_delay_04), max(s_delay_08, s_delay_20))
let b_to_s_rise   = max(max(s_delay_03, s_delay_13), max(s_delay_15, s_delay_23))
let b_to_s_fall   = max(max(s_delay_06, s_delay_10), max(s_delay_12, s_delay_18))
let ci_to_s_rise  = max(max(s_delay_07, s_delay_17), max(s_delay_19, s_delay_21))
let ci_to_s_fall  = max(max(s_delay_14, s_delay_16), max(s_delay_22, s_delay_24))

* delay check transition
let ci_to_co_rise_first = co_delay_16

* figures
echo
echo figures
print supply
print co_000_min
print co_000_max
print co_100_min
print co_100_max
print co_010_min
print co_010_max
print co_110_min
print co_110_max
print co_001_min
print co_001_max
print co_101_min
print co_101_max
print co_011_min
print co_011_max
print co_111_min
print co_111_max
print s_000_min
print s_000_max
print s_100_min
print s_100_max
print s_010_min
print s_010_max
print s_110_min
print s_110_max
print s_001_min
print s_001_max
print s_101_min
print s_101_max
print s_011_min
print s_011_max
print s_111_min
print s_111_max
print a_to_co_rise
print a_to_co_fall
print b_to_co_rise
print b_to_co_fall
print ci_to_co_rise
print ci_to_co_fall
print a_to_s_rise
print a_to_s_fall
print b_to_s_rise
print b_to_s_fall
print ci_to_s_rise
print ci_to_s_fall
print ci_to_co_rise_first
.endc

.end
