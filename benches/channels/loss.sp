channel insertion loss, matched 100 ohm with the 150 fF pads at both ends
.include $HEADER
.include $NETLIST
.include $ROOT/benches/channels/short.sp
.include $ROOT/benches/channels/long.sp
.include $ROOT/benches/channels/route15.sp
.include $ROOT/benches/channels/route20.sp
.include $ROOT/benches/channels/route30.sp
.include $ROOT/benches/channels/route35.sp

* differential source, 1 V across
Vsp sp 0 dc 0 ac 0.5
Vsn sn 0 dc 0 ac 0.5 180

* short channel
Rsa sp sa 50
Rsb sn sb 50
Csa sa 0 150f
Csb sb 0 150f
Xshort sa sb sc sd ch_short
Csc sc 0 150f
Csd sd 0 150f
Rsc sc 0 50
Rsd sd 0 50

* long channel
Rla sp la 50
Rlb sn lb 50
Cla la 0 150f
Clb lb 0 150f
Xlong la lb lc ld ch_long
Clc lc 0 150f
Cld ld 0 150f
Rlc lc 0 50
Rld ld 0 50

* 15 mm route
Rr15a sp r15a 50
Rr15b sn r15b 50
Cr15a r15a 0 150f
Cr15b r15b 0 150f
Xroute15 r15a r15b r15c r15d ch_route15
Cr15c r15c 0 150f
Cr15d r15d 0 150f
Rr15c r15c 0 50
Rr15d r15d 0 50

* 20 mm route
Rr20a sp r20a 50
Rr20b sn r20b 50
Cr20a r20a 0 150f
Cr20b r20b 0 150f
Xroute20 r20a r20b r20c r20d ch_route20
Cr20c r20c 0 150f
Cr20d r20d 0 150f
Rr20c r20c 0 50
Rr20d r20d 0 50

* 30 mm route
Rr30a sp r30a 50
Rr30b sn r30b 50
Cr30a r30a 0 150f
Cr30b r30b 0 150f
Xroute30 r30a r30b r30c r30d ch_route30
Cr30c r30c 0 150f
Cr30d r30d 0 150f
Rr30c r30c 0 50
Rr30d r30d 0 50

* 35 mm route
Rr35a sp r35a 50
Rr35b sn r35b 50
Cr35a r35a 0 150f
Cr35b r35b 0 150f
Xroute35 r35a r35b r35c r35d ch_route35
Cr35c r35c 0 150f
Cr35d r35d 0 150f
Rr35c r35c 0 50
Rr35d r35d 0 50

.control
set wr_singlescale
set wr_vecnames
ac dec 100 10meg 32g
let s21_short_db = db(2*(v(sc)-v(sd)))
let s21_long_db = db(2*(v(lc)-v(ld)))
let s21_route15_db = db(2*(v(r15c)-v(r15d)))
let s21_route20_db = db(2*(v(r20c)-v(r20d)))
let s21_route30_db = db(2*(v(r30c)-v(r30d)))
let s21_route35_db = db(2*(v(r35c)-v(r35d)))
meas ac s21_short_8g find s21_short_db at=8g
meas ac s21_long_8g find s21_long_db at=8g
let loss_short = -s21_short_8g
let loss_long = -s21_long_8g
echo "loss_short_db = $&loss_short"
echo "loss_long_db = $&loss_long"
meas ac s21_route15_8g find s21_route15_db at=8g
let loss_route15 = -s21_route15_8g
echo "loss_route15_db = $&loss_route15"
meas ac s21_route20_8g find s21_route20_db at=8g
let loss_route20 = -s21_route20_8g
echo "loss_route20_db = $&loss_route20"
meas ac s21_route30_8g find s21_route30_db at=8g
let loss_route30 = -s21_route30_8g
echo "loss_route30_db = $&loss_route30"
meas ac s21_route35_8g find s21_route35_db at=8g
let loss_route35 = -s21_route35_8g
echo "loss_route35_db = $&loss_route35"
wrdata channel_loss.txt s21_short_db s21_long_db s21_route15_db s21_route20_db s21_route30_db s21_route35_db
.endc
.end
