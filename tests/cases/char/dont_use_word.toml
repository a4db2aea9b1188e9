[av_spare_x2n2]
footprint = "spare_x2n2"
about = "spare XOR2 and NAND2 with their own tie-low"
outputs = { X = "(A^B)", Y = "!(C&D)", L_LO = "0" }
dont_use = "yes"
