* litvane_bias: reference mirror, V/I tails, fold sinks, common-gate and follower bias, input common mode

.subckt litvane_bias vdd vss ibias en sp sn fp fn vcg vbf inp inn

* enable inverters
xmeni1 enb en vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmepi1 enb en vdd vdd sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmeni2 enx enb vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmepi2 enx enb vdd vdd sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* reference diode, 50 uA at 0.25 V overdrive
xmref ibias ibias nref vss sg13_hv_nmos w=11u l=1u ng=1 as=3.74p ad=3.74p ps=22.68u pd=22.68u
xrref nref vss vss rppd w=2u l=7.3u b=0
* holds the reference off; the bench current then flows here
xmrefoff ibias enb vss vss sg13_hv_nmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xcref ibias vss cap_cmim w=10u l=10u

* fold sinks, 1.5 mA each, same degeneration drop
xmsinkp fp ibias nsinkp vss sg13_hv_nmos w=396u l=1u ng=12 as=85.1p ad=75.2p ps=467u pd=400u
xrsinkp nsinkp vss vss rppd w=20u l=2.7u b=0
xmsinkn fn ibias nsinkn vss sg13_hv_nmos w=396u l=1u ng=12 as=85.1p ad=75.2p ps=467u pd=400u
xrsinkn nsinkn vss vss rppd w=20u l=2.7u b=0

* fold clamps while disabled
xmclampp fp enb vss vss sg13_hv_nmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmclampn fn enb vss vss sg13_hv_nmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* PMOS tail line
xmleg1 vbp ibias nleg1 vss sg13_hv_nmos w=11u l=1u ng=1 as=3.74p ad=3.74p ps=22.68u pd=22.68u
xrleg1 nleg1 vss vss rppd w=2u l=7.3u b=0
xmpref vbp vbp npref vdd sg13_hv_pmos w=10u l=0.5u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xrpref vdd npref vss rppd w=2u l=22u b=0
xmpoff vbp enx vdd vdd sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xcbp vdd vbp cap_cmim w=10u l=10u

* V/I tails, 20 units each
xmtailp sp vbp ntailp vdd sg13_hv_pmos w=200u l=0.5u ng=10 as=37.4p ad=38p ps=230u pd=204u
xrtailp vdd ntailp vss rppd w=20u l=11u b=0
xmtailn sn vbp ntailn vdd sg13_hv_pmos w=200u l=0.5u ng=10 as=37.4p ad=38p ps=230u pd=204u
xrtailn vdd ntailn vss rppd w=20u l=11u b=0

* follower bias line
xmleg2 vbf ibias nleg2 vss sg13_hv_nmos w=11u l=1u ng=1 as=3.74p ad=3.74p ps=22.68u pd=22.68u
xrleg2 nleg2 vss vss rppd w=2u l=7.3u b=0
xmfref vbf vbf vdd vdd sg13_hv_pmos w=42u l=0.5u ng=2 as=7.98p ad=7.98p ps=45u pd=42.8u
xmfoff vbf enx vdd vdd sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* common-gate bias, replica at CG density over 0.4 V of rppd
xmcgsrc vcg vbp ncgs vdd sg13_hv_pmos w=10u l=0.5u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xrcgsrc vdd ncgs vss rppd w=2u l=22u b=0
xmcgrep vcg vcg ncgr vss sg13_hv_nmos w=16u l=0.45u ng=2 as=3.04p ad=3.04p ps=20.7u pd=19.5u
xrcgrep ncgr vss vss rppd w=1u l=30u b=0
xmcgoff vcg enb vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xccg vcg vss cap_cmim w=10u l=10u

* input common mode, always on
xrcmtop vdd vcm vss rppd w=0.5u l=211u b=0
xrcmbot vcm vss vss rppd w=0.5u l=105u b=0
xccm vcm vss cap_cmim w=20u l=20u
xrinp vcm inp vss rppd w=0.5u l=38u b=0
xrinn vcm inn vss rppd w=0.5u l=38u b=0

* wires
xcwsp sp vss cparasitic c=20f
xcwsn sn vss cparasitic c=20f
xcwfp fp vss cparasitic c=30f
xcwfn fn vss cparasitic c=30f
.ends litvane_bias
