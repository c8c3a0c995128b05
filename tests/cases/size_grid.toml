# size points of the layout grid, hand-written; each changes the named groups of design/comparator/sizes.toml
# w is the total width of a group's device and ng its finger count; lengths and widths in um
# the groups beside the input pair, the latch nmos and the switches stay within 2 um, 0.5 um and 4 fingers

# the corners of the range, held in their own files
[[point]]
name = "smallest"
file = "sizes_smallest.toml"

[[point]]
name = "largest"
file = "sizes_largest.toml"

[[point]]
name = "mixed"
file = "sizes_mixed.toml"

# odd finger counts
[[point]]
name = "odd_three"
input_pair = { w = 3.0, l = 0.13, ng = 3 }
latch_nmos = { w = 1.5, l = 0.5, ng = 3 }
hold_switch = { w = 4.5, l = 0.35, ng = 3 }
eval_switch = { w = 1.2, l = 1.0, ng = 3 }

[[point]]
name = "odd_five"
input_pair = { w = 8.0, l = 0.5, ng = 5 }
latch_nmos = { w = 2.5, l = 0.13, ng = 5 }
hold_switch = { w = 6.0, l = 0.25, ng = 5 }
eval_switch = { w = 3.5, l = 0.5, ng = 5 }

[[point]]
name = "odd_seven"
input_pair = { w = 7.0, l = 0.18, ng = 7 }
latch_nmos = { w = 2.1, l = 1.0, ng = 7 }
hold_switch = { w = 4.2, l = 0.13, ng = 7 }
eval_switch = { w = 5.6, l = 0.25, ng = 7 }

[[point]]
name = "odd_mixed"
input_pair = { w = 2.5, l = 0.35, ng = 5 }
latch_nmos = { w = 5.6, l = 0.18, ng = 7 }
hold_switch = { w = 1.5, l = 0.75, ng = 3 }
eval_switch = { w = 2.4, l = 0.75, ng = 8 }

# even finger counts
[[point]]
name = "even_six"
input_pair = { w = 4.8, l = 1.0, ng = 6 }
latch_nmos = { w = 6.0, l = 0.35, ng = 6 }
hold_switch = { w = 3.6, l = 0.5, ng = 6 }
eval_switch = { w = 6.0, l = 0.13, ng = 6 }

[[point]]
name = "wide_four"
input_pair = { w = 8.0, l = 0.13, ng = 4 }
latch_nmos = { w = 8.0, l = 1.0, ng = 4 }
hold_switch = { w = 6.0, l = 0.5, ng = 4 }
eval_switch = { w = 6.0, l = 0.18, ng = 4 }

[[point]]
name = "wide_eight"
input_pair = { w = 8.0, l = 0.25, ng = 8 }
latch_nmos = { w = 8.0, l = 0.5, ng = 8 }
hold_switch = { w = 6.0, l = 1.0, ng = 8 }
eval_switch = { w = 6.0, l = 0.5, ng = 8 }

# fingers of 0.15 to 0.3 um, each a multiple of 10 nm
[[point]]
name = "narrow_eight"
input_pair = { w = 1.6, l = 0.13, ng = 8 }
latch_nmos = { w = 1.2, l = 0.13, ng = 8 }
hold_switch = { w = 2.4, l = 0.18, ng = 8 }
eval_switch = { w = 1.6, l = 0.35, ng = 8 }

[[point]]
name = "narrow_two"
input_pair = { w = 0.5, l = 1.0, ng = 2 }
latch_nmos = { w = 0.5, l = 0.5, ng = 2 }
hold_switch = { w = 0.5, l = 0.25, ng = 2 }
eval_switch = { w = 0.5, l = 0.13, ng = 2 }

[[point]]
name = "mid_mixed"
input_pair = { w = 1.2, l = 0.5, ng = 4 }
latch_nmos = { w = 4.8, l = 0.75, ng = 6 }
hold_switch = { w = 0.8, l = 0.13, ng = 2 }
eval_switch = { w = 4.5, l = 0.35, ng = 3 }

# one finger
[[point]]
name = "wide_single"
input_pair = { w = 8.0, l = 1.0, ng = 1 }
latch_nmos = { w = 8.0, l = 0.13, ng = 1 }
hold_switch = { w = 6.0, l = 0.13, ng = 1 }
eval_switch = { w = 6.0, l = 1.0, ng = 1 }

[[point]]
name = "long_single"
input_pair = { w = 0.5, l = 1.0, ng = 1 }
latch_nmos = { w = 0.5, l = 1.0, ng = 1 }
hold_switch = { w = 0.5, l = 1.0, ng = 1 }
eval_switch = { w = 0.5, l = 1.0, ng = 1 }

# the latch pmos, reset, latch enable and equaliser
[[point]]
name = "side_wide"
latch_pmos = { w = 2.0, l = 0.13, ng = 4 }
reset = { w = 1.0, l = 0.13, ng = 2 }
latch_enable = { w = 2.0, l = 0.25, ng = 4 }
equaliser = { w = 1.0, l = 0.13, ng = 2 }

[[point]]
name = "side_long"
latch_pmos = { w = 1.0, l = 0.5, ng = 2 }
reset = { w = 0.6, l = 0.5, ng = 2 }
latch_enable = { w = 1.5, l = 0.5, ng = 3 }
equaliser = { w = 0.6, l = 0.5, ng = 1 }

[[point]]
name = "side_odd"
latch_pmos = { w = 1.5, l = 0.25, ng = 3 }
reset = { w = 0.9, l = 0.18, ng = 3 }
latch_enable = { w = 0.6, l = 0.13, ng = 2 }
equaliser = { w = 0.9, l = 0.25, ng = 3 }

[[point]]
name = "side_narrow"
latch_pmos = { w = 0.8, l = 0.13, ng = 4 }
reset = { w = 0.5, l = 0.13, ng = 2 }
latch_enable = { w = 0.3, l = 0.13, ng = 1 }
equaliser = { w = 0.4, l = 0.13, ng = 2 }

# the logic
[[point]]
name = "logic_wide"
clock_inverter = { pmos = { w = 2.0, l = 0.13, ng = 4 }, nmos = { w = 1.0, l = 0.13, ng = 2 } }
enable_delay = { pmos = { w = 0.6, l = 0.13, ng = 2 }, nmos = { w = 0.3, l = 0.13, ng = 1 } }
enable_nand = { pmos = { w = 1.0, l = 0.13, ng = 2 }, nmos = { w = 1.0, l = 0.13, ng = 2 } }
output = { pmos = { w = 1.2, l = 0.13, ng = 4 }, nmos = { w = 1.5, l = 0.13, ng = 3 } }
decision_nand = { pmos = { w = 0.6, l = 0.13, ng = 2 }, nmos = { w = 0.9, l = 0.13, ng = 3 } }
ready_buffer = { pmos = { w = 1.6, l = 0.13, ng = 4 }, nmos = { w = 0.8, l = 0.13, ng = 2 } }

[[point]]
name = "logic_long"
clock_inverter = { pmos = { w = 1.0, l = 0.5, ng = 1 }, nmos = { w = 0.5, l = 0.5, ng = 1 } }
enable_delay = { pmos = { w = 0.3, l = 0.5, ng = 1 }, nmos = { w = 0.15, l = 0.5, ng = 1 } }
enable_nand = { pmos = { w = 0.5, l = 0.25, ng = 1 }, nmos = { w = 0.5, l = 0.25, ng = 1 } }
output = { pmos = { w = 0.6, l = 0.25, ng = 1 }, nmos = { w = 1.0, l = 0.25, ng = 1 } }
decision_nand = { pmos = { w = 0.4, l = 0.18, ng = 1 }, nmos = { w = 0.6, l = 0.18, ng = 1 } }
ready_buffer = { pmos = { w = 0.8, l = 0.5, ng = 1 }, nmos = { w = 0.4, l = 0.5, ng = 1 } }

# every group changed at once
[[point]]
name = "every_group"
input_pair = { w = 3.5, l = 0.25, ng = 7 }
latch_nmos = { w = 3.0, l = 0.25, ng = 3 }
hold_switch = { w = 2.0, l = 0.25, ng = 5 }
eval_switch = { w = 2.0, l = 0.25, ng = 4 }
latch_pmos = { w = 1.0, l = 0.18, ng = 2 }
reset = { w = 0.6, l = 0.13, ng = 2 }
latch_enable = { w = 1.2, l = 0.13, ng = 3 }
equaliser = { w = 0.5, l = 0.18, ng = 1 }
clock_inverter = { pmos = { w = 1.0, l = 0.18, ng = 2 }, nmos = { w = 0.5, l = 0.18, ng = 1 } }
enable_delay = { pmos = { w = 0.4, l = 0.13, ng = 1 }, nmos = { w = 0.2, l = 0.13, ng = 1 } }
enable_nand = { pmos = { w = 0.9, l = 0.13, ng = 3 }, nmos = { w = 0.9, l = 0.13, ng = 3 } }
output = { pmos = { w = 0.9, l = 0.13, ng = 3 }, nmos = { w = 1.2, l = 0.13, ng = 3 } }
decision_nand = { pmos = { w = 0.4, l = 0.13, ng = 2 }, nmos = { w = 0.6, l = 0.13, ng = 2 } }
ready_buffer = { pmos = { w = 0.6, l = 0.25, ng = 2 }, nmos = { w = 0.3, l = 0.25, ng = 1 } }

# the other groups at the top of their range
[[point]]
name = "other_limits"
latch_pmos = { w = 2.0, l = 0.5, ng = 4 }
reset = { w = 2.0, l = 0.5, ng = 4 }
latch_enable = { w = 2.0, l = 0.5, ng = 4 }
equaliser = { w = 2.0, l = 0.5, ng = 1 }
clock_inverter = { pmos = { w = 2.0, l = 0.5, ng = 4 }, nmos = { w = 2.0, l = 0.5, ng = 4 } }
decision_nand = { pmos = { w = 2.0, l = 0.5, ng = 1 }, nmos = { w = 2.0, l = 0.5, ng = 1 } }
output = { pmos = { w = 2.0, l = 0.5, ng = 4 }, nmos = { w = 2.0, l = 0.5, ng = 4 } }
