* helm-current: the code voltage v(code) decoded into the seven pin drivers drive_b0 .. drive_b6
* The half-code offset keeps every floor() argument off a whole number. A decoder that took
* floor() of another source's output chattered at exact powers of two and stopped the sweep.
.param supply_level={vdd}
vcode code 0 dc 0
bdrive_b0 drive_b0 0 v = supply_level * (floor((v(code) + 0.5) / 1) - 2 * floor((v(code) + 0.5) / 2))
bdrive_b1 drive_b1 0 v = supply_level * (floor((v(code) + 0.5) / 2) - 2 * floor((v(code) + 0.5) / 4))
bdrive_b2 drive_b2 0 v = supply_level * (floor((v(code) + 0.5) / 4) - 2 * floor((v(code) + 0.5) / 8))
bdrive_b3 drive_b3 0 v = supply_level * (floor((v(code) + 0.5) / 8) - 2 * floor((v(code) + 0.5) / 16))
bdrive_b4 drive_b4 0 v = supply_level * (floor((v(code) + 0.5) / 16) - 2 * floor((v(code) + 0.5) / 32))
bdrive_b5 drive_b5 0 v = supply_level * (floor((v(code) + 0.5) / 32) - 2 * floor((v(code) + 0.5) / 64))
bdrive_b6 drive_b6 0 v = supply_level * (floor((v(code) + 0.5) / 64) - 2 * floor((v(code) + 0.5) / 128))
