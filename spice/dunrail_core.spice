* Dunrail core: bias and first stage, the block that is drawn

.subckt dunrail_core VIN VSS REF FB X VOUT EN MODE IBLEED ENB FAST FASTB
xbias VIN VSS EN MODE itail icg vcn IBLEED ENB FAST FASTB kick dunrail_bias
xota VIN VSS REF FB X a VOUT itail icg vcn kick dunrail_ota

.ends
