* ============================================================================
* ortrip.spice  Regulator with open loops, and the five-pin macro
* ============================================================================

* ----------------------------------------------------------------------------
* Open level: internal loops and the feed-forward input brought out
* ----------------------------------------------------------------------------
.subckt ortrip_open VIN VSS VREF VOUT VSNS G GFB F FFB VINFF
xbias  VIN VSS IB_EA IB_SA IB_FA RAMP G VREF FB LIM ILIM NEAR ortrip_bias
xerror VIN VSS VREF RAMP VSNS VE IB_EA FB               ortrip_error_amp
xcore  VIN VSS VE VSNS VINFF G GFB F FFB IB_SA IB_FA LIM ortrip_core
xpass  VIN G VOUT VSS ILIM LIM NEAR                     ortrip_pass

* wire loads between blocks
xwire_ve    VE    VSS cparasitic C=50f
xwire_ib_ea IB_EA VSS cparasitic C=30f
xwire_ib_sa IB_SA VSS cparasitic C=30f
xwire_ib_fa IB_FA VSS cparasitic C=30f
xwire_ramp  RAMP  VSS cparasitic C=30f
xwire_f     F     VSS cparasitic C=50f
xwire_sns   VSNS  VSS cparasitic C=100f
xwire_lim   LIM   VSS cparasitic C=50f
xwire_ilim  ILIM  VSS cparasitic C=30f
xwire_near  NEAR  VSS cparasitic C=30f
xwire_fb    FB    VSS cparasitic C=20f
xwire_vref  VREF  VSS cparasitic C=20f

* n-well of the pass device array to substrate, which the device models
* leave out; without it the VIN pin rings against its 1 nH trace and the
* start-up transients stall on a timestep too small
xwell_vin   VIN   VSS cparasitic C=2p
.ends ortrip_open

* ----------------------------------------------------------------------------
* Macro: loops closed, feed-forward fed from VIN
* ----------------------------------------------------------------------------
.subckt ortrip VIN VSS VREF VOUT VSNS
xopen VIN VSS VREF VOUT VSNS G G F F VIN ortrip_open
.ends ortrip
