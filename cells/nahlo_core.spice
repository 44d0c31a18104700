* Nahlo regulator core
.subckt nahlo_core VIN VPUMP VOUT VREFB PD VGP SRCN ADPN VSS
XPAIR VREFB VOUT VGN VGP MIRP MIRN PD VSS nahlo_cgpair
XMIRROR VPUMP MIRP MIRN PG VOUT VGN SRCN ADP ADPN VSS nahlo_mirror
XPASS VIN PG VOUT ADP PD VSS nahlo_pass
.ends nahlo_core
