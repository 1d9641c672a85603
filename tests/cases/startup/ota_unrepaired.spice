* The OTA as sized before the first-stage re-sizing, written by bin/nicktrim netlist from design/sizes.tcl at commit 64ff9dc
.subckt ota vdd vss ibias vcm inp inn outp outn sensep sensen
XMB0 ibias ibias vss vss sg13_hv_nmos w=4.1u l=1u ng=2
XMB1 pbias ibias vss vss sg13_hv_nmos w=4.1u l=1u ng=2
XMB2 pbias pbias vdd vdd sg13_hv_pmos w=7.4u l=1u ng=2
XM5 tail pbias vdd vdd sg13_hv_pmos w=29.6u l=1u ng=8
XM1A_1 x1a inp tail vdd sg13_hv_pmos w=9.3u l=0.6u ng=2
XM1A_2 x1a inp tail vdd sg13_hv_pmos w=9.3u l=0.6u ng=2
XM1A_3 x1a inp tail vdd sg13_hv_pmos w=9.3u l=0.6u ng=2
XM1A_4 x1a inp tail vdd sg13_hv_pmos w=9.3u l=0.6u ng=2
XM1B_1 x1b inn tail vdd sg13_hv_pmos w=9.3u l=0.6u ng=2
XM1B_2 x1b inn tail vdd sg13_hv_pmos w=9.3u l=0.6u ng=2
XM1B_3 x1b inn tail vdd sg13_hv_pmos w=9.3u l=0.6u ng=2
XM1B_4 x1b inn tail vdd sg13_hv_pmos w=9.3u l=0.6u ng=2
XM3A x1a cmo vss vss sg13_hv_nmos w=1.85u l=1u ng=1
XM3B x1b cmo vss vss sg13_hv_nmos w=1.85u l=1u ng=1
XM4A x1a ibias vss vss sg13_hv_nmos w=4.1u l=1u ng=2
XM4B x1b ibias vss vss sg13_hv_nmos w=4.1u l=1u ng=2
XM6A outp pbias vdd vdd sg13_hv_pmos w=74u l=1u ng=20
XM6B outn pbias vdd vdd sg13_hv_pmos w=74u l=1u ng=20
XM7A outp x1a vss vss sg13_hv_nmos w=18.5u l=0.6u ng=10
XM7B outn x1b vss vss sg13_hv_nmos w=18.5u l=0.6u ng=10
XCCA x1a za cap_cmim w=8u l=8u
XRZA za outp vss rppd w=0.5u l=4.3u
XCCB x1b zb cap_cmim w=8u l=8u
XRZB zb outn vss rppd w=0.5u l=4.3u
XRSA_1 sensep rsa_1 vss rppd w=0.5u l=24.35u
XRSA_2 rsa_1 rsa_2 vss rppd w=0.5u l=24.35u
XRSA_3 rsa_2 rsa_3 vss rppd w=0.5u l=24.35u
XRSA_4 rsa_3 vcms vss rppd w=0.5u l=24.35u
XRSB_1 sensen rsb_1 vss rppd w=0.5u l=24.35u
XRSB_2 rsb_1 rsb_2 vss rppd w=0.5u l=24.35u
XRSB_3 rsb_2 rsb_3 vss rppd w=0.5u l=24.35u
XRSB_4 rsb_3 vcms vss rppd w=0.5u l=24.35u
XCSA sensep vcms cap_cmim w=8u l=8u
XCSB sensen vcms cap_cmim w=8u l=8u
XMC5 ctail pbias vdd vdd sg13_hv_pmos w=14.8u l=1u ng=4
XMC1 cmo vcms ctail vdd sg13_hv_pmos w=9.4u l=0.5u ng=2
XMC2 cmr vcm ctail vdd sg13_hv_pmos w=9.4u l=0.5u ng=2
XMC3 cmo cmo vss vss sg13_hv_nmos w=1.85u l=1u ng=1
XMC4 cmr cmr vss vss sg13_hv_nmos w=1.85u l=1u ng=1
.ends ota
