* ============================================================================
* ortrip_core.spice  Summing and feed-forward amplifiers
* ============================================================================
* The drawn block. VFF leaves the feed-forward amplifier at F and enters the
* summing amplifier's Rs3, so a probe between F and FFB breaks only the
* feed-forward loop.

.subckt ortrip_core VIN VSS VE VSNS VINFF G GFB F FFB IB_SA IB_FA LIM
xsum  VIN VSS VE   F     G GFB IB_SA LIM ortrip_sum_amp
xff   VIN VSS VSNS VINFF F FFB IB_FA ortrip_ff_amp
.ends ortrip_core
