# lc_dfxtp_tspc_1 layout

# rows from left to right; neighbours that share a net share a contact column
PMOS = ["MP2", "MP1", "MP3", "MP4", "MP5"]
NMOS = ["MN1", "MN2", "MN3", "MN4", "MN5", "MN6"]

# shift of the NMOS row in half gate pitches, so that the CLK and qn gates line up
NMOS_SHIFT = -4
