* Nahlo regulator core
.subckt nahlo_core VIN VPUMP VOUT VREFB PD VGP SRCN SENSE ADPN VSS
XPAIR VREFB VOUT VGN VGP MIRP MIRN PD VSS nahlo_cgpair
XMIRROR VPUMP MIRP MIRN PG VOUT VGN VREFB SRCN SENSE ADP ADPN PD VSS nahlo_mirror
XPASS VIN PG VOUT ADP PD VSS nahlo_pass
.ends nahlo_core
