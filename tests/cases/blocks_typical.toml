# ----------------------------------------------------------------------------
# blocks_typical.toml    block figures at tt for the model tests
# ----------------------------------------------------------------------------
# Typed in from figures of the typical corner. The tuning is the ring bench's
# table of the ring before its split, in blocks_typical_tuning.txt. The charge curve follows the pulsed PFD and pump
# figures at tt (42.6 uA, up slope 1.5% above down slope, -0.83 fC at zero lag
# and a step of 0.18 fC there):
#   lag < 0:  q = -0.92 fC + 42.28 uA * lag
#   lag > 0:  q = -0.74 fC + 42.92 uA * lag
# The ring input is C3's share in the filter schematic (0.51 pF with the ring,
# 0.49 pF placed). The divider delay is a round value, not a measurement.

tuning_table  = "blocks_typical_tuning.txt"
icp_up        = 42.6e-6
icp_down      = 42.6e-6
reset_delay   = 50e-12
divider_delay = 40e-12
vmid          = 0.33
cin           = 20e-15

# lag_s, charge_c
charge_curve = [
    [-0.600e-9,  -26.2880e-15],
    [-0.550e-9,  -24.1740e-15],
    [-0.500e-9,  -22.0600e-15],
    [-0.450e-9,  -19.9460e-15],
    [-0.400e-9,  -17.8320e-15],
    [-0.350e-9,  -15.7180e-15],
    [-0.300e-9,  -13.6040e-15],
    [-0.250e-9,  -11.4900e-15],
    [-0.200e-9,   -9.3760e-15],
    [-0.150e-9,   -7.2620e-15],
    [-0.100e-9,   -5.1480e-15],
    [-0.050e-9,   -3.0340e-15],
    [-0.002e-9,   -1.0046e-15],
    [+0.002e-9,   -0.6542e-15],
    [+0.050e-9,   +1.4060e-15],
    [+0.100e-9,   +3.5520e-15],
    [+0.150e-9,   +5.6980e-15],
    [+0.200e-9,   +7.8440e-15],
    [+0.250e-9,   +9.9900e-15],
    [+0.300e-9,  +12.1360e-15],
    [+0.350e-9,  +14.2820e-15],
    [+0.400e-9,  +16.4280e-15],
    [+0.450e-9,  +18.5740e-15],
    [+0.500e-9,  +20.7200e-15],
    [+0.550e-9,  +22.8660e-15],
    [+0.600e-9,  +25.0120e-15],
]
