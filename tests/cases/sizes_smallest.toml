# the smallest sizes that the layout generator draws, hand-written from the committed sizes
# w is the total width of a device and ng its finger count; lengths and widths in um
# the output NMOS take their source from the opposite latch node, so an output
# falls only on a difference between von and vop

[operating]
vcm = 0.3

[input_pair]
w = 0.5
l = 0.13
ng = 1

[latch_nmos]
w = 0.5
l = 0.13
ng = 1

[latch_pmos]
w = 0.5
l = 0.13
ng = 1

[reset]
w = 0.3
l = 0.13
ng = 1

[hold_switch]
w = 0.5
l = 0.13
ng = 1

[eval_switch]
w = 0.5
l = 0.13
ng = 1

[latch_enable]
w = 1.0
l = 0.13
ng = 1

[equaliser]
w = 0.3
l = 0.13
ng = 1

[clock_inverter]
pmos = { w = 0.5, l = 0.13, ng = 1 }
nmos = { w = 0.25, l = 0.13, ng = 1 }

[enable_delay]
pmos = { w = 0.3, l = 0.13, ng = 1 }
nmos = { w = 0.15, l = 0.13, ng = 1 }

[enable_nand]
pmos = { w = 0.5, l = 0.13, ng = 1 }
nmos = { w = 0.5, l = 0.13, ng = 1 }

[output]
pmos = { w = 0.3, l = 0.13, ng = 1 }
nmos = { w = 0.5, l = 0.13, ng = 1 }

[decision_nand]
pmos = { w = 0.2, l = 0.13, ng = 1 }
nmos = { w = 0.3, l = 0.13, ng = 1 }

[ready_buffer]
pmos = { w = 0.4, l = 0.13, ng = 1 }
nmos = { w = 0.2, l = 0.13, ng = 1 }
