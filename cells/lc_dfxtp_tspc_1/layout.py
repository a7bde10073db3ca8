# lc_dfxtp_tspc_1 layout

# rows from left to right; neighbours that share a net share a contact column
# NAME/NET puts the device's diffusion on NET at its left
PMOS = ["MP1/VDD", "MP2", "MP3/VDD", "MP4/qn", "MP5/Q"]
NMOS = ["MN1/x", "MN3/VSS", "MN2", "MN4/VSS", "MN5", "MN6/Q"]
