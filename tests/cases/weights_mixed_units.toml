# An earlier product table, with 4.15 x 2 um units beside 2 x 2 um half units. It meets every
# condition at the nominal cap corner and fails at the low one, where the edge term moves the units apart.
# Each element is two equal halves; "half" lists the capacitors of one half.
# Element indices are the logic's: 0 to 12 are the decision steps, 13 to 18 the shift.

[caps]
# cap_mim_m3_1 sizes, w and l in um
U = [4.15, 2.0]     # unit, 18.5 fF
H = [2.0, 2.0]      # half unit, the generator's smallest
T = [2.0, 3.075]    # one and a half H

[bridge]
half = { H = 5, T = 1 }    # the bridge is one capacitor; "half" here is its whole value
lsb_parasitic = 0.03       # LSB-node wire and switch load in the schematic, share of the LSB array

[orders]
a = [0, 1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11, 12]
b = [0, 2, 1, 4, 3, 5, 6, 7, 8, 9, 10, 11, 12]

[[element]]
name = "d0"
node = "msb"
half = { U = 14 }
sampling = true

[[element]]
name = "d1"
node = "msb"
half = { U = 8 }
sampling = true

[[element]]
name = "d2"
node = "msb"
half = { U = 5 }
sampling = true

[[element]]
name = "d3"
node = "msb"
half = { U = 3 }
sampling = true

[[element]]
name = "d4"
node = "msb"
half = { U = 2 }
sampling = true

[[element]]
name = "d5"
node = "msb"
half = { U = 1, H = 1 }

[[element]]
name = "d6"
node = "msb"
half = { U = 1 }

[[element]]
name = "d7"
node = "msb"
half = { H = 1 }

[[element]]
name = "d8"
node = "lsb"
half = { H = 10 }

[[element]]
name = "d9"
node = "lsb"
half = { H = 5 }

[[element]]
name = "d10"
node = "lsb"
half = { H = 3 }

[[element]]
name = "d11"
node = "lsb"
half = { H = 2 }

[[element]]
name = "d12"
node = "lsb"
half = { H = 1 }

[[element]]
name = "s0"
node = "msb"
half = { H = 1 }
shift = true

[[element]]
name = "s1"
node = "lsb"
half = { H = 12 }
shift = true

[[element]]
name = "s2"
node = "lsb"
half = { H = 8 }
shift = true

[[element]]
name = "s3"
node = "lsb"
half = { H = 6 }
shift = true

[[element]]
name = "s4"
node = "lsb"
half = { H = 3 }
shift = true

[[element]]
name = "s5"
node = "lsb"
half = { T = 1 }
shift = true
