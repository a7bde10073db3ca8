# lc_mdfxtp_tspc_2b layout

# bit 0 mirrored, the shared clock inverter, then bit 1, so that clkb runs from the
# inverter to the clocked gates of both bits without crossing an output column
# NAME/NET puts the device's diffusion on NET at its left, and "." leaves a gate position empty
PMOS = ["MP7/Q0", "MP6/c0", "MP5", "MP4/b0", "MP3", "MP2",
        "MP1/clkb",
        "MP8/a1", "MP9", "MP10", "MP11/VDD", "MP12", "MP13/VDD"]
NMOS = ["MN6/Q0", "MN5/c0", "MN4", ".", "MN2/a0", "MN3", ".",
        "MN1/clkb",
        "MN8/VSS", "MN7", ".", "MN9/b1", "MN10", "MN11/VSS"]
