# recipe keys that name a device or net the schematic does not hold
# each case loads the recipe beside dikeep_inv_rated.sp (XMP and XMN on nets A, Y, VDD, VSS)

[[case]]
name = "fold_device"
recipe = '''
pins = { A = "input", Y = "output" }
fold = { XMZ = 0.5 }
'''
error = '[fold] XMZ = 0.5: XMZ is not a device of the schematic'

[[case]]
name = "bus_net"
recipe = '''
pins = { A = "input", Y = "output" }
order = { bus = ["NOPE"] }
'''
error = '[order] bus = ["NOPE"]: NOPE is not a net of the schematic'

[[case]]
name = "bus_gate_net"
recipe = '''
pins = { A = "input", Y = "output" }
order = { bus = ["A"] }
'''
error = '[order] bus = ["A"]: A is no nmos source or drain, so it cannot run on the nmos access row'

[[case]]
name = "alone_device"
recipe = '''
pins = { A = "input", Y = "output" }
order = { alone = ["XMZ"] }
'''
error = '[order] alone = ["XMZ"]: XMZ is not a device of the schematic'
