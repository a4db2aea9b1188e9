set_dont_touch [get_cells -filter "ref_name == av_spare_x2n2"]
