* Datasheet: DC levels and bias currents at the 0 dB code, quiet input, replica port at its DC current
.include stimulus.spi
xdut vdd 0 inp inn repp repn outp outn ibias en g0 g1 g2 litvane
vinp srcp 0 dc 0
vinn srcn 0 dc 0
ven en 0 {vdd}
vg0 g0 0 {vdd}
vg1 g1 0 0
vg2 g2 0 0

.control
op

* pins and inner nodes
echo "v_inp = $&v(inp)"
echo "v_inn = $&v(inn)"
echo "v_repp = $&v(repp)"
echo "v_repn = $&v(repn)"
echo "v_outp = $&v(outp)"
echo "v_outn = $&v(outn)"
echo "v_ibias = $&v(ibias)"
echo "v_sp = $&v(xdut.sp)"
echo "v_sn = $&v(xdut.sn)"
echo "v_dp = $&v(xdut.dp)"
echo "v_dn = $&v(xdut.dn)"
echo "v_vcg = $&v(xdut.vcg)"
echo "v_vbf = $&v(xdut.vbf)"
echo "v_vbp = $&v(xdut.xbias.vbp)"
echo "v_lp = $&v(xdut.lp)"
echo "v_ln = $&v(xdut.ln)"

* supply and device currents in uA, positive as the device conducts
let i_supply = -1e6 * i(vsup)
let i_ref = 1e6 * @n.xdut.xbias.xmref.nsg13_hv_nmos[ids]
let i_tailp = 1e6 * @n.xdut.xbias.xmtailp.nsg13_hv_pmos[ids]
let i_tailn = 1e6 * @n.xdut.xbias.xmtailn.nsg13_hv_pmos[ids]
let i_sinkp = 1e6 * @n.xdut.xbias.xmsinkp.nsg13_hv_nmos[ids]
let i_sinkn = 1e6 * @n.xdut.xbias.xmsinkn.nsg13_hv_nmos[ids]
let i_cgp = 1e6 * @n.xdut.xsum.xmcgp.nsg13_hv_nmos[ids]
let i_cgn = 1e6 * @n.xdut.xsum.xmcgn.nsg13_hv_nmos[ids]
let i_followp = 1e6 * @n.xdut.xsf.xmbp.nsg13_hv_pmos[ids]
let i_follown = 1e6 * @n.xdut.xsf.xmbn.nsg13_hv_pmos[ids]
let i_tail_leg = 1e6 * @n.xdut.xbias.xmleg1.nsg13_hv_nmos[ids]
let i_follow_leg = 1e6 * @n.xdut.xbias.xmleg2.nsg13_hv_nmos[ids]
let i_cg_leg = 1e6 * @n.xdut.xbias.xmcgsrc.nsg13_hv_pmos[ids]
let i_cg_replica = 1e6 * @n.xdut.xbias.xmcgrep.nsg13_hv_nmos[ids]
let i_switch_replica = 1e6 * @n.xdut.xbias.xmswrep.nsg13_hv_pmos[ids]
echo "i_supply_ua = $&i_supply"
echo "i_ref_ua = $&i_ref"
echo "i_tailp_ua = $&i_tailp"
echo "i_tailn_ua = $&i_tailn"
echo "i_sinkp_ua = $&i_sinkp"
echo "i_sinkn_ua = $&i_sinkn"
echo "i_cgp_ua = $&i_cgp"
echo "i_cgn_ua = $&i_cgn"
echo "i_followp_ua = $&i_followp"
echo "i_follown_ua = $&i_follown"
echo "i_tail_leg_ua = $&i_tail_leg"
echo "i_follow_leg_ua = $&i_follow_leg"
echo "i_cg_leg_ua = $&i_cg_leg"
echo "i_cg_replica_ua = $&i_cg_replica"
echo "i_switch_replica_ua = $&i_switch_replica"
.endc
.end
