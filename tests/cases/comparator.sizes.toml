# The comparator's size table as it stood before the search, kept fixed for the tests that edit
# one entry of a table and read the error. Sizes in um; w is the width of one finger.

# STRONGARM
[tail]
model = "nfet_01v8_lvt"
w = 2.0
l = 0.35
fingers = 4

[pair]
model = "nfet_01v8_lvt"
w = 4.0
l = 0.5
fingers = 8

[latch_n]
model = "nfet_01v8_lvt"
w = 1.0
l = 0.35
fingers = 2

[latch_p]
model = "pfet_01v8_lvt"
w = 1.0
l = 0.35
fingers = 2

[reset]
model = "pfet_01v8_lvt"
w = 1.0
l = 0.35
fingers = 1

# INVERTERS, SR LATCH AND OUTPUT BUFFERS
[inverter_n]
model = "nfet_01v8"
w = 0.42
l = 0.15
fingers = 1

[inverter_p]
model = "pfet_01v8"
w = 0.84
l = 0.15
fingers = 1

[nor_n]
model = "nfet_01v8"
w = 0.84
l = 0.15
fingers = 1

[nor_p]
model = "pfet_01v8"
w = 0.84
l = 0.15
fingers = 1

[buffer_n]
model = "nfet_01v8"
w = 0.42
l = 0.15
fingers = 1

[buffer_p]
model = "pfet_01v8"
w = 0.84
l = 0.15
fingers = 1
