.subckt lobtdc_frontend VDDA VSS SENSE NTC REF PRE_B PD_NTC PD_REF TRIG
xtrigger SENSE TRIG VDDA VSS lobtdc_schmitt
csense_wire SENSE VSS 36f
ctrig_wire TRIG VSS 1f ; wire to the logic
.ends
