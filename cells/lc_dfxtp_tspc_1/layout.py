# lc_dfxtp_tspc_1 layout

# rows from left to right; neighbours that share a net share a contact column
# NAME/NET puts the device's diffusion on NET at its left
PMOS = ["MP1", "MP2", "MP3/VDD", "MP4/qn", "MP5"]
NMOS = ["MN1/x", "MN2", "MN3", "MN4", "MN5", "MN6/Q"]
