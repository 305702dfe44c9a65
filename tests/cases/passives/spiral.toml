# a plain geometry for the script's tests: met5 windings, no shunt
frequency = 2.44e9
q = 8.0

[stack.met3]
height = 2.7861
thickness = 0.845
sheet_ohm = 0.047
area_af_um2 = 12.37
perimeter_af_um = 40.99
side_af = 74.0
side_offset_um = 0.4

[stack.met4]
height = 4.0211
thickness = 0.845
sheet_ohm = 0.047
area_af_um2 = 8.42
perimeter_af_um = 36.68
side_af = 94.0
side_offset_um = 0.57

[stack.met5]
height = 5.3711
thickness = 1.26
sheet_ohm = 0.029
area_af_um2 = 6.32
perimeter_af_um = 38.85
side_af = 155.0
side_offset_um = 0.5
over_af_um2 = {met4 = 68.33}

[stack.met5_met4]
shunt = ["met5", "met4"]

# A crossing passes a winding's met4 over a met3 underpass as wide as itself: the kit's plate
# figure of met4 over met3, and the side overlaps of each bar's edges onto the other.
[crossing]
area_af_um2 = 84.03
upper_edge_af_um = 70.52
lower_edge_af_um = 42.64

[transformer]
order = "spsss"
tap_half_turns = 1

[transformer.secondary]
layer = "met5_met4"
under_layer = "met3"
outer = 450.0
width = 12.0
space = 4.0
turns = 4

[transformer.primary]
layer = "met5_met4"
width = 12.0

[lna_load]
layer = "met5_met4"
under_layer = "met3"
outer = 300.0
width = 10.0
space = 2.0
turns = 3

[lna_deg]
layer = "met5_met4"
under_layer = "met3"
outer = 200.0
width = 10.0
space = 2.0
turns = 2
