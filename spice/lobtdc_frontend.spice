* lobtdc front end

.subckt lobtdc_frontend VDDA VSS SENSE NTC REF PRE_B PD_NTC PD_REF TRIG

* precharge, capacitor, trigger
xprecharge SENSE PRE_B VDDA lobtdc_precharge
xcap SENSE VSS lobtdc_cap
xtrigger SENSE TRIG VDDA VSS lobtdc_schmitt

* pin switches
xpulldown NTC REF PD_NTC PD_REF VSS lobtdc_pulldown

* estimated wire loads
* SENSE runs along the MIM array edge to the trigger and both pads
csense_wire SENSE VSS 400f
ctrig_wire TRIG VSS 5f
cpre_wire PRE_B VSS 10f
cpd_ntc_wire PD_NTC VSS 20f
cpd_ref_wire PD_REF VSS 20f
cntc_wire NTC VSS 50f
cref_wire REF VSS 50f

.ends lobtdc_frontend
