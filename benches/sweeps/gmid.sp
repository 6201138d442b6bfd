* gm/ID sweep of the lvt, rvt and slvt devices at nfin=10 and Vds = vdd/2
.include $HEADER

.param nfin=10
Vdd vdd 0 {vdd}
Vmid mid 0 {vdd/2}
Vgs gn 0 0.4
* PMOS gates sit at vdd - Vgs, so their tables read in |Vgs|
Egp gp vdd gn 0 -1

Nnl mid gn 0 0 nmos_lvt l=20n nfin={nfin}
Nnr mid gn 0 0 nmos_rvt l=20n nfin={nfin}
Nns mid gn 0 0 nmos_slvt l=20n nfin={nfin}
Npl mid gp vdd vdd pmos_lvt l=20n nfin={nfin}
Npr mid gp vdd vdd pmos_rvt l=20n nfin={nfin}
Nps mid gp vdd vdd pmos_slvt l=20n nfin={nfin}

.control
save @nnl[ids] @nnl[gm] @nnl[gds] @nnl[cgg] @nnl[vdssat]
save @nnr[ids] @nnr[gm] @nnr[gds] @nnr[cgg] @nnr[vdssat]
save @nns[ids] @nns[gm] @nns[gds] @nns[cgg] @nns[vdssat]
save @npl[ids] @npl[gm] @npl[gds] @npl[cgg] @npl[vdssat]
save @npr[ids] @npr[gm] @npr[gds] @npr[cgg] @npr[vdssat]
save @nps[ids] @nps[gm] @nps[gds] @nps[cgg] @nps[vdssat]
save gn
dc Vgs 0.1 0.75 0.005
let fins = 10

* columns after Vgs: Id per fin, gm/ID, gm and gds of all ten fins, Cgg per fin, vdsat
let id = abs(@nnl[ids])
let idfin = id/fins
let gmid = abs(@nnl[gm])/id
let gm = abs(@nnl[gm])
let gds = abs(@nnl[gds])
let cggfin = abs(@nnl[cgg])/fins
let vdsat = abs(@nnl[vdssat])
wrdata nmos_lvt.txt idfin gmid gm gds cggfin vdsat

let id = abs(@nnr[ids])
let idfin = id/fins
let gmid = abs(@nnr[gm])/id
let gm = abs(@nnr[gm])
let gds = abs(@nnr[gds])
let cggfin = abs(@nnr[cgg])/fins
let vdsat = abs(@nnr[vdssat])
wrdata nmos_rvt.txt idfin gmid gm gds cggfin vdsat

let id = abs(@nns[ids])
let idfin = id/fins
let gmid = abs(@nns[gm])/id
let gm = abs(@nns[gm])
let gds = abs(@nns[gds])
let cggfin = abs(@nns[cgg])/fins
let vdsat = abs(@nns[vdssat])
wrdata nmos_slvt.txt idfin gmid gm gds cggfin vdsat

let id = abs(@npl[ids])
let idfin = id/fins
let gmid = abs(@npl[gm])/id
let gm = abs(@npl[gm])
let gds = abs(@npl[gds])
let cggfin = abs(@npl[cgg])/fins
let vdsat = abs(@npl[vdssat])
wrdata pmos_lvt.txt idfin gmid gm gds cggfin vdsat

let id = abs(@npr[ids])
let idfin = id/fins
let gmid = abs(@npr[gm])/id
let gm = abs(@npr[gm])
let gds = abs(@npr[gds])
let cggfin = abs(@npr[cgg])/fins
let vdsat = abs(@npr[vdssat])
wrdata pmos_rvt.txt idfin gmid gm gds cggfin vdsat

let id = abs(@nps[ids])
let idfin = id/fins
let gmid = abs(@nps[gm])/id
let gm = abs(@nps[gm])
let gds = abs(@nps[gds])
let cggfin = abs(@nps[cgg])/fins
let vdsat = abs(@nps[vdssat])
wrdata pmos_slvt.txt idfin gmid gm gds cggfin vdsat

* spot figures at |Vgs| = 0.4 V
let nl_uafin = abs(@nnl[ids][60])/fins*1e6
let nl_gmid = abs(@nnl[gm][60]/@nnl[ids][60])
let pl_uafin = abs(@npl[ids][60])/fins*1e6
let pl_gmid = abs(@npl[gm][60]/@npl[ids][60])
echo "nmos_lvt_ua_per_fin_04 = $&nl_uafin"
echo "nmos_lvt_gmid_04 = $&nl_gmid"
echo "pmos_lvt_ua_per_fin_04 = $&pl_uafin"
echo "pmos_lvt_gmid_04 = $&pl_gmid"
.endc
.end
