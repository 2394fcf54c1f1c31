# the kit's setup, with every plain capacitor ignored
source [file join $::env(PDK_ROOT) sky130A libs.tech netgen sky130A_setup.tcl]
ignore class c

# magic ends each substrate capacitor of a flat netlist with **FLOATING,
# which netgen reads as a model name, so those capacitors form a class of
# their own
ignore class **FLOATING
