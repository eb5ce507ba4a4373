maaload whole circuit, one load after the shortest reset from the state that done leaves
.param treset_min=3u

.include $ROOT/cells/maaload.spice
.include $ROOT/benches/sequencer.inc
.include $ROOT/tests/cases/stored_state.inc
.include $ROOT/tests/cases/word_pattern.inc

vdda vdda 0 {vdd}
vccd vccd 0 {vccd}
vword wordsel 0 {word}

* reset for exactly treset_min, 5 ns edge through 1 kohm
vrst rs 0 pwl(0 {vdd} {treset_min} {vdd} {treset_min + 5n} 0)
rrst rs reset 1k
crst reset 0 5p

* after done the bias is off and both wordline rails are parked at vssa, so the run starts there
* and wlr has only the reset pulse to reach its read level
.ic v(xmacro.vbn)=0 v(xmacro.xrow.wlr)=0 v(xmacro.xrow.wlc)=0

* bench timer, microseconds since done, ends the run 6 us after done
bafter 0 after i=((v(done) > 0.5*v(vccd)) || (v(after) > 0.05)) ? 1u : 0
cafter after 0 1p
rafter after 0 1g

xseq clk reset dout row0 row1 row2 row3 row4 row5 row6 row7 row8 row9 row10 row11 row12 row13 row14 row15 col0 col1 col2 col3 rd_en done
+ word0 word1 word2 word3 word4 word5 word6 word7 word8 word9 word10 word11 word12 word13 word14 word15
+ word16 word17 word18 word19 word20 word21 word22 word23 word24 word25 word26 word27 word28 word29 word30 word31
+ word32 word33 word34 word35 word36 word37 word38 word39 word40 word41 word42 word43 word44 word45 word46 word47
+ word48 word49 word50 word51 word52 word53 word54 word55 word56 word57 word58 word59 word60 word61 word62 word63
+ vccd 0 sequencer_cosim

xmacro reset clk dout row0 row1 row2 row3 row4 row5 row6 row7 row8 row9 row10 row11 row12 row13 row14 row15
+ col0 col1 col2 col3 rd_en done vdda vccd 0 maaload

.control
save v(vdda) v(vccd) v(reset) v(done) v(after) v(wordsel) i(vdda) i(vccd) v(xmacro.pre) v(xmacro.sae) v(clk)
+ v(dout) v(rd_en) v(col0) v(col1) v(col2) v(col3) v(row0) v(row1) v(row2) v(row3) v(row4) v(row5) v(row6)
+ v(row7) v(row8) v(row9) v(row10) v(row11) v(row12) v(row13) v(row14) v(row15) v(xmacro.col1)
+ v(word0) v(word1) v(word2) v(word3) v(word4) v(word5) v(word6) v(word7) v(word8) v(word9) v(word10) v(word11)
+ v(word12) v(word13) v(word14) v(word15) v(word16) v(word17) v(word18) v(word19) v(word20) v(word21) v(word22)
+ v(word23) v(word24) v(word25) v(word26) v(word27) v(word28) v(word29) v(word30) v(word31) v(word32) v(word33)
+ v(word34) v(word35) v(word36) v(word37) v(word38) v(word39) v(word40) v(word41) v(word42) v(word43) v(word44)
+ v(word45) v(word46) v(word47) v(word48) v(word49) v(word50) v(word51) v(word52) v(word53) v(word54) v(word55)
+ v(word56) v(word57) v(word58) v(word59) v(word60) v(word61) v(word62) v(word63)
stop when v(after) > 6
tran 20n 150u

let half = v(vdda)[0]/2
let word = v(wordsel)[0]
meas tran trel when v(reset)=$&half fall=1
meas tran tdone when v(done)=$&half rise=1
meas tran tsae when v(xmacro.sae)=$&half rise=1 from=$&trel

let start_us = (tsae - trel)*1e6
let load_time_us = (tdone - trel)*1e6
print start_us load_time_us

* the array's column select after the first rise of pre, the lag that readpath and the wordline
* bench give their row and column changes
meas tran first_pre when v(xmacro.pre)=$&half rise=1 td=$&trel
meas tran first_select when v(xmacro.col1)=$&half rise=1 td=$&trel
let select_lag_ns = (first_select - first_pre)*1e9
print select_lag_ns

meas tran iload avg i(vdda) from=$&trel to=$&tdone
meas tran iload_vccd avg i(vccd) from=$&trel to=$&tdone
let supply_avg_ua = -iload*1e6
let vccd_avg_ua = -iload_vccd*1e6
let quiet_from = tdone + 3u
let quiet_to = tdone + 5u
meas tran iquiet avg i(vdda) from=$&quiet_from to=$&quiet_to
meas tran iquiet_vccd avg i(vccd) from=$&quiet_from to=$&quiet_to
let standby_na = -iquiet*1e9
let vccd_standby_na = -iquiet_vccd*1e9
print supply_avg_ua vccd_avg_ua standby_na vccd_standby_na

* energy of a bit from both supplies over the load
let vdda_energy_pj = supply_avg_ua*v(vdda)[0]*load_time_us/64
let energy_pj = vdda_energy_pj + vccd_avg_ua*v(vccd)[0]*load_time_us/64
print energy_pj vdda_energy_pj

* the same current a microsecond later, to show that every node has settled when standby is taken
let late_from = tdone + 5u
let late_to = tdone + 5.9u
meas tran ilate avg i(vdda) from=$&late_from to=$&late_to
let standby_late_na = -ilate*1e9
let standby_drift_na = abs(standby_late_na - standby_na)
print standby_late_na standby_drift_na

* timing-unit edges from 50 ns after done to the end
let n = length(time)
let late = time[1,n-1] gt (tdone + 50n)
let edges_after_done = 0
foreach node xmacro.pre xmacro.sae clk
  let above = v($node) gt half
  let moved = abs(above[1,n-1] - above[0,n-2]) * late
  let edges_after_done = edges_after_done + mean(moved)*length(moved)
end
print edges_after_done

* the sequencer's side of the run, for the co-simulation check: its clk and dout inputs, done, and
* the row and column it selects as indices, with the number of selects high beside each
let column = 0
let columns_on = 0
let k = 0
while k < 4
  let on = v(col$&k) gt v(vccd)/2
  let column = column + k*on
  let columns_on = columns_on + on
  let k = k + 1
end
let row = 0
let rows_on = 0
let k = 0
while k < 16
  let on = v(row$&k) gt v(vccd)/2
  let row = row + k*on
  let rows_on = rows_on + on
  let k = k + 1
end
set wr_singlescale
wrdata sequencer_trace.txt v(clk) v(dout) v(done) column row columns_on rows_on v(rd_en)
echo "trace written"

* bits that reach the trims before done
let before = tdone - 2n
let word_before_done = 0
let i = 0
while i < 64
  meas tran bit_peak max v(word$&i) from=0 to=$&before
  let word_before_done = word_before_done + (bit_peak gt half)
  let i = i + 1
end
print word_before_done

* loaded word against the stored one, bit n at row n/4 and column n mod 4, programmed reads 1.
* word 0 is the checkerboard, programmed where row + column is even, 1 its inverse, 2 all programmed
let check_at = tdone + 1u
let bit_errors = 0
let i = 0
while i < 64
  meas tran bit_value find v(word$&i) at=$&check_at
  let bit = bit_value gt half
  let row = floor(i/4)
  let column = i - 4*row
  let even = (row + column) - 2*floor((row + column)/2) eq 0
  let programmed = (word eq 2) or (even ne (word eq 1))
  let bit_errors = bit_errors + (bit ne programmed)
  echo "loaded bit $&i $&bit"
  let i = i + 1
end
print bit_errors
.endc
.end
