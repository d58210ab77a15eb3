* batchopexg cell_cmfb: VCM divider ratio of cmfb alone
vsupply vdd 0 {vdd}

* outputs at 0.55 VDD; BN from a 1 uA NMOS unit diode, as in the ota
vyp yp 0 {0.55*vdd}
vyn yn 0 {0.55*vdd}
ibn vdd bn 1u
xmnb bn bn 0 0 sg13_lv_nmos w=4u l=2u ng=1
ccmc cmc 0 1p

xdut yp yn cmc bn vcm vdd 0 cmfb

.control
op
let ratio = v(vcm) / v(vdd)
echo "vcm_ratio = $&ratio"
.endc
.end
