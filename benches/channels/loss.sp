channel insertion loss, matched 100 ohm with the 150 fF pads at both ends
.include $HEADER
.include $NETLIST
.include $ROOT/benches/channels/short.sp
.include $ROOT/benches/channels/long.sp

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

.control
set wr_singlescale
set wr_vecnames
ac dec 100 10meg 32g
let s21_short_db = db(2*(v(sc)-v(sd)))
let s21_long_db = db(2*(v(lc)-v(ld)))
meas ac s21_short_8g find s21_short_db at=8g
meas ac s21_long_8g find s21_long_db at=8g
let loss_short = -s21_short_8g
let loss_long = -s21_long_8g
echo "loss_short_db = $&loss_short"
echo "loss_long_db = $&loss_long"
wrdata channel_loss.txt s21_short_db s21_long_db
.endc
.end
