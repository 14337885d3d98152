# Mislope logic pin sides

set analog_pins {clear reset reset_fine connect connect_fine sample_rst sample_sig precharge
    ramp_run comp}
set digital_pins {clk rst_n frame gate convert trim_load underflow ready}
for {set bit 0} {$bit < 5} {incr bit} {
    lappend analog_pins "trim\[$bit\]"
    lappend digital_pins "trim_data\[$bit\]"
}
for {set bit 0} {$bit < 8} {incr bit} {
    lappend digital_pins "code\[$bit\]"
}

# Face the analog channel with its switch controls, trim and comparator
set_io_pin_constraint -pin_names $analog_pins -region top:*
set_io_pin_constraint -pin_names $digital_pins -region bottom:*
