* Gate capacitance per fin of an slvt NMOS with source and drain tied, as the peaking and bypass caps use it
.include $HEADER

Vg g 0 dc 0.55 ac 1
Nc 0 g 0 0 nmos_slvt l=20n nfin=1000

.control
* Vgs of the bypass caps in rx_cg (0.45 V) and the peaking caps in rx_ctle (0.55 V)
op
ac lin 1 1g 1g
let cap = -imag(i(vg))/(2*3.14159265e9)/1000*1e15
echo "cap_055_ff_per_fin = $&cap"
alter vg dc = 0.45
op
ac lin 1 1g 1g
let cap = -imag(i(vg))/(2*3.14159265e9)/1000*1e15
echo "cap_045_ff_per_fin = $&cap"
.endc
.end
