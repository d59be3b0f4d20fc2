* lobtdc front end

.subckt lobtdc_frontend VDDA VSS SENSE NTC REF PRE_B PD_NTC PD_REF TRIG

* precharge, capacitor, trigger
* The trigger and the precharge switch sit at the foot of the array's SENSE
* strap, joined on metal 2 so that the trigger's gate reaches the switch's
* drain before any upper metal.
xprecharge SENSE PRE_B VDDA VSS lobtdc_precharge
xcap SENSE VSS lobtdc_cap
xtrigger SENSE TRIG VDDA VSS lobtdc_schmitt

* pin switches, above the trigger towards the NTC and REF pads
xpulldown NTC REF PD_NTC PD_REF VSS lobtdc_pulldown

.ends lobtdc_frontend
