biorix colio: write and read through the column mux, precharge restore
.csparam vddc={vdd}

vdd vdd 0 {vdd}
vdrive vdrive 0 {vdd}

* cycles of 10 ns from 10 ns: write 1, read, write 0, read on column 1, then write 1, read on column 0.
* the bench makes the replica's controls, a 1 ns word line in reads and wlen until clki falls in writes.
vclki clki_source 0 pulse(0 {vdd} 10n 100p 100p 4.9n 10n)
xbuffer_clki clki clki_source vdrive 0 sg13g2_buf_4
vpre pre_source 0 pwl(0 0 10.2n 0 10.3n {vdd} 15.4n {vdd} 15.5n 0
+ 20.2n 0 20.3n {vdd} 25.2n {vdd} 25.3n 0 30.2n 0 30.3n {vdd} 35.4n {vdd} 35.5n 0
+ 40.2n 0 40.3n {vdd} 45.2n {vdd} 45.3n 0 50.2n 0 50.3n {vdd} 55.4n {vdd} 55.5n 0
+ 60.2n 0 60.3n {vdd} 65.2n {vdd} 65.3n 0)
xbuffer_pre pre_b pre_source vdrive 0 sg13g2_buf_4
vwlen wlen_source 0 pwl(0 0 10.4n 0 10.5n {vdd} 15.1n {vdd} 15.2n 0
+ 20.4n 0 20.5n {vdd} 21.4n {vdd} 21.5n 0 30.4n 0 30.5n {vdd} 35.1n {vdd} 35.2n 0
+ 40.4n 0 40.5n {vdd} 41.4n {vdd} 41.5n 0 50.4n 0 50.5n {vdd} 55.1n {vdd} 55.2n 0
+ 60.4n 0 60.5n {vdd} 61.4n {vdd} 61.5n 0)
xbuffer_wlen wlen wlen_source vdrive 0 sg13g2_buf_1
xbuffer_wl0 wl0 wlen_source vdrive 0 sg13g2_buf_4
vweq weq_source 0 pwl(0 {vdd} 20.3n {vdd} 20.4n 0 30.3n 0 30.4n {vdd} 40.3n {vdd} 40.4n 0
+ 50.3n 0 50.4n {vdd} 60.3n {vdd} 60.4n 0)
xbuffer_weq weq weq_source vdrive 0 sg13g2_buf_1
va0 a0_source 0 pwl(0 {vdd} 47n {vdd} 47.1n 0)
xbuffer_a0 a0 a0_source vdrive 0 sg13g2_buf_1
vdata data_source 0 pwl(0 {vdd} 27n {vdd} 27.1n 0 47n 0 47.1n {vdd})
xbuffer_d0 d0 data_source vdrive 0 sg13g2_buf_1
xbuffer_d1 d1 data_source vdrive 0 sg13g2_buf_1
xbuffer_d2 d2 data_source vdrive 0 sg13g2_buf_1
xbuffer_d3 d3 data_source vdrive 0 sg13g2_buf_1
xbuffer_d4 d4 data_source vdrive 0 sg13g2_buf_1
xbuffer_d5 d5 data_source vdrive 0 sg13g2_buf_1
xbuffer_d6 d6 data_source vdrive 0 sg13g2_buf_1
xbuffer_d7 d7 data_source vdrive 0 sg13g2_buf_1

* other word lines held low
vlow low 0 0
xbuffer_wl1 wl1 low vdrive 0 sg13g2_buf_1
xbuffer_wl2 wl2 low vdrive 0 sg13g2_buf_1
xbuffer_wl3 wl3 low vdrive 0 sg13g2_buf_1
xbuffer_wl4 wl4 low vdrive 0 sg13g2_buf_1
xbuffer_wl5 wl5 low vdrive 0 sg13g2_buf_1
xbuffer_wl6 wl6 low vdrive 0 sg13g2_buf_1
xbuffer_wl7 wl7 low vdrive 0 sg13g2_buf_1
xbuffer_wl8 wl8 low vdrive 0 sg13g2_buf_1
xbuffer_wl9 wl9 low vdrive 0 sg13g2_buf_1
xbuffer_wl10 wl10 low vdrive 0 sg13g2_buf_1
xbuffer_wl11 wl11 low vdrive 0 sg13g2_buf_1
xbuffer_wl12 wl12 low vdrive 0 sg13g2_buf_1
xbuffer_wl13 wl13 low vdrive 0 sg13g2_buf_1
xbuffer_wl14 wl14 low vdrive 0 sg13g2_buf_1
xbuffer_wl15 wl15 low vdrive 0 sg13g2_buf_1

xarray bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15
+ blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15
+ wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 vdd 0 array
xcolumn bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15
+ blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15
+ dl0 dl1 dl2 dl3 dl4 dl5 dl6 dl7 dlb0 dlb1 dlb2 dlb3 dlb4 dlb5 dlb6 dlb7
+ d0 d1 d2 d3 d4 d5 d6 d7 a0 clki pre_b wlen weq vdd 0 column_io

* sense-amplifier input, estimated
csense_l0 dl0 0 20f
csense_r0 dlb0 0 20f
csense_l1 dl1 0 20f
csense_r1 dlb1 0 20f
csense_l2 dl2 0 20f
csense_r2 dlb2 0 20f
csense_l3 dl3 0 20f
csense_r3 dlb3 0 20f
csense_l4 dl4 0 20f
csense_r4 dlb4 0 20f
csense_l5 dl5 0 20f
csense_r5 dlb5 0 20f
csense_l6 dl6 0 20f
csense_r6 dlb6 0 20f
csense_l7 dl7 0 20f
csense_r7 dlb7 0 20f

* row 0 starts at 0 so that both writes flip a cell
.ic v(xarray.xcell_0_0.q)=0 v(xarray.xcell_0_1.q)=0 v(xarray.xcell_0_14.q)=0 v(xarray.xcell_0_15.q)=0
+ v(xarray.xcell_0_0.qb)={vdd} v(xarray.xcell_0_1.qb)={vdd} v(xarray.xcell_0_14.qb)={vdd} v(xarray.xcell_0_15.qb)={vdd}

.save v(wl0) v(pre_b) v(bl1) v(blb1) v(dl0) v(dlb0) v(dl7) v(dlb7)
+ v(xarray.xcell_0_0.q) v(xarray.xcell_0_0.qb) v(xarray.xcell_0_1.q) v(xarray.xcell_0_1.qb)
+ v(xarray.xcell_0_14.q) v(xarray.xcell_0_14.qb) v(xarray.xcell_0_15.q) v(xarray.xcell_0_15.qb)
.tran 1.4n 70n

.control
run
let half = 0.5 * vddc
let restored = 0.95 * vddc
let stored_00 = v(xarray.xcell_0_0.q) - v(xarray.xcell_0_0.qb)
let stored_01 = v(xarray.xcell_0_1.q) - v(xarray.xcell_0_1.qb)
let stored_14 = v(xarray.xcell_0_14.q) - v(xarray.xcell_0_14.qb)
let stored_15 = v(xarray.xcell_0_15.q) - v(xarray.xcell_0_15.qb)
let split0 = v(dl0) - v(dlb0)
let split7 = v(dl7) - v(dlb7)

* a failed meas keeps an old value, so every result starts at a sentinel and is checked
let missing = -1e3
let after_one_01 = missing
let after_one_15 = missing
let after_zero_01 = missing
let after_zero_15 = missing
let after_one_00 = missing
let after_one_14 = missing
let kept_01 = missing
let kept_15 = missing
let flip_one = missing
let flip_zero = missing
let flip_even = missing
let split_one = missing
let split_zero = missing
let split_even = missing
let split_one7 = missing
let split_zero7 = missing
let split_even7 = missing
let restore_bl = missing
let restore_blb = missing

* stored values at the end of each write cycle
meas tran after_one_01 find stored_01 at=19.5n
meas tran after_one_15 find stored_15 at=19.5n
meas tran after_zero_01 find stored_01 at=39.5n
meas tran after_zero_15 find stored_15 at=39.5n
meas tran after_one_00 find stored_00 at=59.5n
meas tran after_one_14 find stored_14 at=59.5n
meas tran kept_01 find stored_01 at=69.5n
meas tran kept_15 find stored_15 at=69.5n

* write time, word line at half supply to the cell's nodes crossing
meas tran flip_one trig v(wl0) val=half rise=1 td=10n targ stored_01 val=0 rise=1 td=10n
meas tran flip_zero trig v(wl0) val=half rise=1 td=30n targ stored_01 val=0 fall=1 td=30n
meas tran flip_even trig v(wl0) val=half rise=1 td=50n targ stored_00 val=0 rise=1 td=50n

* split on the data lines as the read word line falls
meas tran split_one find split0 when v(wl0)=half fall=1 td=20n
meas tran split_zero find split0 when v(wl0)=half fall=1 td=40n
meas tran split_even find split0 when v(wl0)=half fall=1 td=60n
meas tran split_one7 find split7 when v(wl0)=half fall=1 td=20n
meas tran split_zero7 find split7 when v(wl0)=half fall=1 td=40n
meas tran split_even7 find split7 when v(wl0)=half fall=1 td=60n

* restore of a bitline written to 0, from precharge on to 95 % of the supply
meas tran restore_blb trig v(pre_b) val=half fall=1 td=15n targ v(blb1) val=restored rise=1 td=15n
meas tran restore_bl trig v(pre_b) val=half fall=1 td=35n targ v(bl1) val=restored rise=1 td=35n

let results = vector(19)
let results[0] = after_one_01
let results[1] = after_one_15
let results[2] = after_zero_01
let results[3] = after_zero_15
let results[4] = after_one_00
let results[5] = after_one_14
let results[6] = kept_01
let results[7] = kept_15
let results[8] = flip_one
let results[9] = flip_zero
let results[10] = flip_even
let results[11] = split_one
let results[12] = split_zero
let results[13] = split_even
let results[14] = split_one7
let results[15] = split_zero7
let results[16] = split_even7
let results[17] = restore_bl
let results[18] = restore_blb

if vecmin(results) > missing
  let held = 0.8 * vddc
  let write_ok = (after_one_01 gt held) * (after_one_15 gt held) * (after_zero_01 lt -held)
  let write_ok = write_ok * (after_zero_15 lt -held) * (after_one_00 gt held) * (after_one_14 gt held)
  let write_ok = write_ok * (kept_01 lt -held) * (kept_15 lt -held)
  let write_ns = vecmax(results[8,10]) * 1e9

  * splits signed so that the expected value is positive
  let splits = vector(6)
  let splits[0] = split_one
  let splits[1] = -split_zero
  let splits[2] = split_even
  let splits[3] = split_one7
  let splits[4] = -split_zero7
  let splits[5] = split_even7
  let read_split_mv = vecmin(splits) * 1e3
  let restore_ns = vecmax(results[17,18]) * 1e9
  echo "write_ok = $&write_ok"
  echo "write_ns = $&write_ns"
  echo "read_split_mv = $&read_split_mv"
  echo "restore_ns = $&restore_ns"
else
  echo "colio: a measurement failed, no figures"
end
.endc
.end
