* Nahlo regulator
.subckt nahlo VIN VPUMP VSS VOUT VREF IBIAS PD
XBIAS IBIAS PD TAIL VGP SRCN SENSE VOUT ADPN VPUMP VSS nahlo_bias
XBUF VREF VREFB VREFB TAIL PD VPUMP VSS nahlo_refbuf
XCORE VIN VPUMP VOUT VREFB PD VGP SRCN SENSE ADPN VSS nahlo_core
.ends nahlo
