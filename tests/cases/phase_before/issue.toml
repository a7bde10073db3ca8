# Captures of the issue at tt on the extracted cells, independent of the committed Liberty. Times in ps.
# D of every bit moves at the data slew and arrives the setup before the capture edge; it leaves clear
# after it. high and low are the minimum pulse widths of CLK at the clock slew.

# D0 and D1 fall; Q0 and Q1 fall 112 and 117 ps after the edge at the minimum low phase
[[case]]
cell = "lc_mdfxtp_tspc_2b"
value = 0
data_slew = 2507.4
clock_slew = 18.6
setup = 1.0
high = 90.5
low = 99.0
captured = [99.0]
lost = [2000.0]

# D rises; clock-to-Q 86.6 ps at the minimum low phase against 84.7 ps in the table, 136.2 ps at 2 ns
[[case]]
cell = "lc_dfxtp_tspc_1"
value = 1
data_slew = 2507.4
clock_slew = 18.6
setup = 231.5
high = 75.75
low = 107.5
table = 84.7
clock_to_q = 86.6
slow_low = 2000.0
# a high phase long enough for Q to settle after the 2 ns low phase, where the issue read its clock-to-Q
settle_high = 1000.0
