[av_spare_x2n2]
footprint = "spare_x2n2"
about = "spare gates"
outputs = { X = "(A^B)", Y = "!C", L_LO = "0" }
