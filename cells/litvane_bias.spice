* litvane_bias: reference mirror and cascode bias, V/I tails, fold sinks, common-gate and follower bias, input common mode

.subckt litvane_bias vdd vss ibias en sp sn dp dn fp fn vcg vbf inp inn outp outn lp ln

* enable inverters, minimum drive: they only move gate lines
xmeni1 enb en vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmepi1 enb en vdd vdd sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmeni2 enx enb vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmepi2 enx enb vdd vdd sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* reference diode: 50 uA, L = 1 um for sink matching, 50 mV across 1 kOhm; 20 um so the
* sinks mirrored from it keep a low overdrive
xmref ibias ibias nref vss sg13_hv_nmos w=20u l=1u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u
xrref nref vss vss rppd w=2u l=7.3u b=0
* holds the reference off; the bench current then flows here, so it is 4 um wide
xmrefoff ibias enb vss vss sg13_hv_nmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
* 150 fF keeps sink noise and supply coupling off the gate line
xcref ibias vss cap_cmim w=10u l=10u

* fold sinks: V/I 1.0 mA, load 0.25 mA and the replica DAC's 150 uA DC. 37.4 reference widths,
* with the degeneration scaled alike to keep the 50 mV drop. The density is the one that leaves
* the sink saturated at +12 dB full swing down to the fold level of ss, 85 C with bcs resistors.
* 20 fingers, so that the pair is drawn common-centroid from two-finger units with every drain inside
xmsinkp fp ibias nsinkp vss sg13_hv_nmos w=747u l=1u ng=20 as=136p ad=135p ps=832u pd=756u
xrsinkp nsinkp vss vss rppd w=20.75u l=2.7u b=0
xmsinkn fn ibias nsinkn vss sg13_hv_nmos w=747u l=1u ng=20 as=136p ad=135p ps=832u pd=756u
xrsinkn nsinkn vss vss rppd w=20.75u l=2.7u b=0

* fold clamps while disabled: 150 uA of replica current at a few mV
xmclampp fp enb vss vss sg13_hv_nmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmclampn fn enb vss vss sg13_hv_nmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* holds while disabled: with the tails, sinks and followers off, nothing but leakage would set the
* V/I sources and drains, the load nodes and the outputs, so start-up would begin from an undefined
* state. Long and narrow, so each adds about 1 fF and passes under 1 pA when off.
xmholdsp sp enb vss vss sg13_hv_nmos w=0.5u l=2u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmholdsn sn enb vss vss sg13_hv_nmos w=0.5u l=2u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmholddp dp enb vss vss sg13_hv_nmos w=0.5u l=2u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmholddn dn enb vss vss sg13_hv_nmos w=0.5u l=2u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmholdop outp enb vss vss sg13_hv_nmos w=0.5u l=2u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmholdon outn enb vss vss sg13_hv_nmos w=0.5u l=2u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* the load nodes go to vdd, where the load diodes and the followers are off
xmholdlp lp enx vdd vdd sg13_hv_pmos w=0.5u l=2u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmholdln ln enx vdd vdd sg13_hv_pmos w=0.5u l=2u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* PMOS tail line: one reference leg into a 10/0.5 diode over 3 kOhm (0.15 V). The leg is cascoded, so
* its drain sits at the reference diode's drain and no longer follows vdd. It is 5.6% wider than the
* reference, with its rppd shortened alike, to keep the 51.9 uA that channel-length modulation gave the
* uncascoded leg at tt, 3.3 V, so the tails keep their current.
xmleg1 dleg1 ibias nleg1 vss sg13_hv_nmos w=21.15u l=1u ng=1 as=7.19p ad=7.19p ps=42.98u pd=42.98u
xrleg1 nleg1 vss vss rppd w=2u l=6.9u b=0
* as wide as the leg: 0.5 V of margin at ss_cold, 3.0 V
xmcasc1 vbp vcasn dleg1 vss sg13_hv_nmos w=20u l=1u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u
xmpref vbp vbp npref vdd sg13_hv_pmos w=10u l=0.5u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xrpref vdd npref vss rppd w=2u l=22u b=0
* pulls the tail line to vdd while disabled
xmpoff vbp enx vdd vdd sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* 150 fF holds the tail line against the tails' Cgd
xcbp vdd vbp cap_cmim w=10u l=10u

* V/I tails: 20 diode widths for 1.0 mA, 150 ohm keeps the 0.15 V drop; 0.29 V saturation voltage for 3.0 V.
* 8 fingers, for the same common-centroid drawing as the sinks
xmtailp sp vbp ntailp vdd sg13_hv_pmos w=200u l=0.5u ng=8 as=47.5p ad=38p ps=254u pd=203u
xrtailp vdd ntailp vss rppd w=20u l=11u b=0
xmtailn sn vbp ntailn vdd sg13_hv_pmos w=200u l=0.5u ng=8 as=47.5p ad=38p ps=254u pd=203u
xrtailn vdd ntailn vss rppd w=20u l=11u b=0

* follower bias line: 42 um diode, 12 of them in each follower source for 0.6 mA. Cascoded like the
* tail line's leg, and 7.5% over the reference for the 52.7 uA it drew uncascoded.
xmleg2 dleg2 ibias nleg2 vss sg13_hv_nmos w=21.5u l=1u ng=1 as=7.31p ad=7.31p ps=43.68u pd=43.68u
xrleg2 nleg2 vss vss rppd w=2u l=6.78u b=0
xmcasc2 vbf vcasn dleg2 vss sg13_hv_nmos w=20u l=1u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u
xmfref vbf vbf vdd vdd sg13_hv_pmos w=42u l=0.5u ng=2 as=7.98p ad=7.98p ps=45u pd=42.8u
* pulls the follower line to vdd while disabled
xmfoff vbf enx vdd vdd sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* common-gate bias: 50 uA through a CG replica near the CG's density, over 8 kOhm of rppd,
* so the fold nodes sit near 0.38 V at tt. The source is 1.5% over the tail diode for the 52.5 uA it
* gave uncascoded.
xmcgsrc dcgsrc vbp ncgs vdd sg13_hv_pmos w=10.15u l=0.5u ng=1 as=3.45p ad=3.45p ps=20.98u pd=20.98u
xrcgsrc vdd ncgs vss rppd w=2u l=21.7u b=0
* The cascode holds the source's drain at the tail diode's drain. v_cg comes within 0.3 V of vbp at
* ss_cold, so it is 40 um wide (0.16 V of margin there) and sits in its own well to avoid body effect.
xmcgcasc vcg vcasp dcgsrc dcgsrc sg13_hv_pmos w=40u l=0.5u ng=1 as=13.6p ad=13.6p ps=80.68u pd=80.68u
xmcgrep vcg vcg ncgr vss sg13_hv_nmos w=16u l=0.45u ng=2 as=3.04p ad=3.04p ps=20.7u pd=19.5u
xrcgrep ncgr vss vss rppd w=1u l=30u b=0
* Switch replica: gate at vss like an on switch, own well. It starts to conduct as the fold
* level nears the switches' saturation edge (vss plus their |Vt|), so where fast, hot PMOS
* meets wcs resistors it takes the replica current from the rppd and holds the fold nodes
* below that edge. Wide, so it conducts near threshold.
xmswrep ncgr vss vss ncgr sg13_hv_pmos w=200u l=0.5u ng=8 as=38p ad=38p ps=240u pd=220u
* grounds v_cg while disabled
xmcgoff vcg enb vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* 150 fF holds v_cg against the common gates' Cgs
xccg vcg vss cap_cmim w=10u l=10u

* Cascode bias: half-size copies of the tail diode and the reference diode, each with a diode-connected
* half-size cascode on it, 25 uA each. A cascode's source then lands on its diode's drain, so every leg
* sees its diode's drain voltage. The PMOS stack has a leg of its own from the reference and feeds the
* NMOS stack through a mirror. Neither may hang from a cascoded line, because that loop keeps a stable
* state with no current.
xmcaspleg vcasp ibias ncaspleg vss sg13_hv_nmos w=10u l=1u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xrcaspleg ncaspleg vss vss rppd w=2u l=14.6u b=0
xmcasprep vcasp vcasp bcasp bcasp sg13_hv_pmos w=20u l=0.5u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u
xmcaspref bcasp bcasp ncaspref vdd sg13_hv_pmos w=5u l=0.5u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
xrcaspref vdd ncaspref vss rppd w=2u l=44u b=0
xmcasnsrc vcasn bcasp ncasnsrc vdd sg13_hv_pmos w=5u l=0.5u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
xrcasnsrc vdd ncasnsrc vss rppd w=2u l=44u b=0
xmcasnrep vcasn vcasn bcasn vss sg13_hv_nmos w=10u l=1u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xmcasnref bcasn bcasn ncasnref vss sg13_hv_nmos w=10u l=1u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xrcasnref ncasnref vss vss rppd w=2u l=14.6u b=0

* cascode bias off: gate lines to their off rails, and the drains between two off devices held
xmcaspoff vcasp enx vdd vdd sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmcasprefoff bcasp enx vdd vdd sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmcasnoff vcasn enb vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmholdleg1 dleg1 enb vss vss sg13_hv_nmos w=0.5u l=2u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmholdleg2 dleg2 enb vss vss sg13_hv_nmos w=0.5u l=2u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmholdcg dcgsrc enx vdd vdd sg13_hv_pmos w=0.5u l=2u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* input common mode, always on: vdd/3 from 20 uA, 20 kOhm to each pin for a 0.8 kHz corner with 10 nF
xrcmtop vdd vcm vss rppd w=0.5u l=211u b=0
xrcmbot vcm vss vss rppd w=0.5u l=105u b=0
xccm vcm vss cap_cmim w=20u l=20u
xrinp vcm inp vss rppd w=0.5u l=38u b=0
xrinn vcm inn vss rppd w=0.5u l=38u b=0

.ends litvane_bias
