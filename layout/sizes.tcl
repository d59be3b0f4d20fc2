# lobtdc front-end sizes

# The layout script, the MIM array generator and the size test read this
# table. W is the total width in um as the schematic gives it, L the length,
# nf the schematic's finger count and fingers the count drawn, where the
# drawing splits a device that the schematic keeps whole.

# Device table: cell, instance, kit device and sizes
set devices {
    lobtdc_pulldown  xntc    nfet_01v8     {w 276 l 0.26 nf 12}
    lobtdc_pulldown  xref    nfet_01v8     {w 276 l 0.26 nf 12}
    lobtdc_precharge xswitch pfet_01v8_hvt {w 48 l 0.3 nf 8}
    lobtdc_schmitt   xcfilt1 nfet_01v8     {w 80 l 5 nf 4}
    lobtdc_schmitt   xcfilt2 nfet_01v8     {w 80 l 5 nf 4}
    lobtdc_schmitt   xcfilt3 nfet_01v8     {w 80 l 5 nf 4}
    lobtdc_schmitt   xp1     pfet_01v8_lvt {w 1.15 l 0.35 nf 1}
    lobtdc_schmitt   xp2     pfet_01v8_lvt {w 2.76 l 0.35 nf 2}
    lobtdc_schmitt   xp3     pfet_01v8     {w 0.6 l 0.15 nf 1}
    lobtdc_schmitt   xn1     nfet_01v8_lvt {w 16.5 l 0.35 nf 1 fingers 6}
    lobtdc_schmitt   xn2     nfet_01v8_lvt {w 2.8 l 0.5 nf 2}
    lobtdc_schmitt   xn3     nfet_01v8     {w 0.42 l 0.5 nf 1}
}

# Resistor table: cell, instance, kit device and drawn length
set resistors {
    lobtdc_schmitt xrfilt res_high_po_1p41 {l 1.2}
}

# MIM array: unit side in um, rows and columns
set array {units 165 width 30 length 30 rows 15 columns 11}

# Look up one size of an instance
proc size {cell instance key} {
    foreach {owner name device values} $::devices {
        if {$owner eq $cell && $name eq $instance} {
            if {$key eq "device"} {
                return $device
            }
            if {$key eq "fingers" && ![dict exists $values fingers]} {
                return [dict get $values nf]
            }
            return [dict get $values $key]
        }
    }
    foreach {owner name device values} $::resistors {
        if {$owner eq $cell && $name eq $instance} {
            if {$key eq "device"} {
                return $device
            }
            return [dict get $values $key]
        }
    }
    error "sizes: no $key for $cell $instance"
}

# Width of one drawn finger
proc finger_width {cell instance} {
    expr {[size $cell $instance w] / double([size $cell $instance fingers])}
}
