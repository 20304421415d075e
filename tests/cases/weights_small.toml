# Hand-sized table with round numbers for known-answer tests: with ca = 1 fF/um2 and dw = 0, C = w * l.
[caps]
U = [4.0, 4.0]
H = [2.0, 4.0]

[bridge]
half = { H = 1 }
lsb_parasitic = 0.0

[orders]
a = [0, 1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11, 12]
b = [0, 2, 1, 3, 4, 5, 6, 7, 8, 9, 10, 11, 12]

[[element]]
name = "d0"
node = "msb"
half = { U = 8 }
sampling = true

[[element]]
name = "d1"
node = "msb"
half = { U = 4 }
sampling = true

[[element]]
name = "d2"
node = "msb"
half = { U = 4 }
sampling = true

[[element]]
name = "d3"
node = "msb"
half = { H = 1 }

[[element]]
name = "d4"
node = "lsb"
half = { H = 3 }

[[element]]
name = "d5"
node = "lsb"
half = { H = 1 }

[[element]]
name = "d6"
node = "lsb"
half = { H = 1 }

[[element]]
name = "d7"
node = "lsb"
half = { H = 1 }

[[element]]
name = "d8"
node = "lsb"
half = { H = 1 }

[[element]]
name = "d9"
node = "lsb"
half = { H = 1 }

[[element]]
name = "d10"
node = "lsb"
half = { H = 1 }

[[element]]
name = "d11"
node = "lsb"
half = { H = 1 }

[[element]]
name = "d12"
node = "lsb"
half = { H = 1 }
