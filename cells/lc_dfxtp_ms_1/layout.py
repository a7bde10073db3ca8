# lc_dfxtp_ms_1 layout

# clock inverters, master, slave and output inverter; the empty gate positions around the
# master's storage node and before the slave leave the poly room for the clock phases to change levels
# NAME/NET puts the device's diffusion on NET at its left
PMOS = ["MP1/clkn", "MP2/VDD", "MP3/D", ".", "MP6/ma", "MP5/n1", "MP4/VDD", ".", ".", "MP7/mb", "MP10/sa", "MP9/n3",
        "MP8/VDD", "MP11/VDD"]
NMOS = ["MN1/clkn", "MN2/VSS", "MN3/D", "MN6/ma", ".", "MN5/n2", "MN4/VSS", ".", ".", "MN7/mb", "MN10/sa", "MN9/n4",
        "MN8/VSS", "MN11/VSS"]
NMOS_SHIFT = 2

# the negotiation converges in this order
ROUTE_ORDER = ["CLK", "D", "Q", "clkn", "clkp", "ma", "mb", "n2", "sa", "sb"]
