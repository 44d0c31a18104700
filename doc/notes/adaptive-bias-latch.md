# Second operating point through the adaptive bias

To equalise the two adaptive-bias copies, a diode was tried in series with the ADPN input of `nahlo_bias`, which lifts the ADPN pin near VGN. With it, the `dc` bench at ff_hot and VIN 2.3 V found a second operating point: PG at VPUMP, VOUT at 2.32 V, VREFB at 2.59 V and an error of 520 mV, in two of the four load points.

Cause: MNS, with PG at VPUMP, drives a large current into MPA. MPA1 pushes its copy through MNR into VREFB, while the PMOS-side copy saturates in the lifted diode stack. The buffer can sink at most its tail current, so VREFB rises, VOUT follows and PG stays high. The loop through the adaptive bias is positive once one copy is out of compliance.

Fix: the diode was taken out again, and the load regulation was improved instead by doubling the buffer tail to 20 uA, which halves the buffer's output resistance. Note that any change to the adaptive-bias copies must keep both copies in compliance up to the full MNS current with PG at VPUMP.
