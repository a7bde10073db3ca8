# lc_dfxtp_ms_1 layout

# clock inverters, master, slave and output inverter; the N row sits one gate to the left of the
# P row, so that the clocked gates of the master and slave leave the poly room to change levels
# NAME/NET puts the device's diffusion on NET at its left, and "." leaves a gate position empty
PMOS = ["MP1/clkn", "MP2/VDD", "MP12", "MP3", "MP6/ma", "MP5/n1", ".", "MP4/VDD",
        "MP7/mb", "MP10", "MP9/n3", "MP8", "MP11/VDD"]
NMOS = ["MN1/clkn", "MN2/VSS", "MN12/VSS", "MN3/y", "MN6", "MN5/n2", "MN4", ".",
        "MN7", ".", "MN10/sa", "MN9/n4", "MN8", "MN11/VSS"]
NMOS_SHIFT = -2
