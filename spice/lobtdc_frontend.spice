* lobtdc front end

.subckt lobtdc_frontend VDDA VSS SENSE NTC REF PRE_B PD_NTC PD_REF TRIG

* precharge, capacitor, trigger
xprecharge SENSE PRE_B VDDA lobtdc_precharge
xcap SENSE VSS lobtdc_cap
xtrigger SENSE TRIG VDDA VSS lobtdc_schmitt

* pin switches
xpulldown NTC REF PD_NTC PD_REF VSS lobtdc_pulldown

* estimated wire loads between the cells
* The trigger, the precharge switch and the pull-down pair sit along the
* array's SENSE strap, 100 um from the pads. Metal 3 of 3 um is 0.12 fF/um
* and metal 2 of 0.5 um is 0.084 fF/um to substrate (Magic's sky130A rules).
csense_wire SENSE VSS 36f ; 300 um of metal 3 to the three cells and the SENSE pad
ctrig_wire TRIG VSS 1f ; 10 um of metal 2 to the logic's TRIG buffer, placed against the trigger
cpre_wire PRE_B VSS 5f ; 60 um of metal 2 from the logic
cpd_ntc_wire PD_NTC VSS 7f ; 80 um of metal 2 from the logic
cpd_ref_wire PD_REF VSS 7f ; 80 um of metal 2 from the logic
cntc_wire NTC VSS 12f ; 100 um of metal 3 to the NTC pad
cref_wire REF VSS 12f ; 100 um of metal 3 to the REF pad

.ends lobtdc_frontend
