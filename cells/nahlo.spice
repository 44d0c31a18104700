* Nahlo regulator
.subckt nahlo VIN VPUMP VSS VOUT VREF IBIAS PD
XBIAS IBIAS PD PDH TAIL VGP SRCN SENSE VOUT ADPN VPUMP VSS nahlo_bias
XBUF VREF VREFB VREFB TAIL PDH VPUMP VSS nahlo_refbuf
XCORE VIN VPUMP VOUT VREFB PDH VGP SRCN SENSE ADPN VSS nahlo_core
.ends nahlo
