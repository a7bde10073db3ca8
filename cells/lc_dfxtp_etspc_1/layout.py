# lc_dfxtp_etspc_1 layout

# rows from left to right, output stage first; NAME/NET puts the device's diffusion on NET at its left
PMOS = ["MP8/Q", "MP7/VDD", "MP6/y", "MP5/x2", "MP4", "MP3/x1", "MP2", "MP1/VDD"]
NMOS = ["MN8/Q", "MN6/qn", "MN7", "MN4/y", "MN5", "MN3/x2", "MN2/x1", "MN1/VSS"]
NMOS_SHIFT = -2
