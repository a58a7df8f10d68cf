# hand-made sign-off configuration: a tap, a Boost gate and a cell that is no Boost gate
[library]
cells = ["slice_tap", "boost_pp", "sg13g2_inv_1", "boost_buf"]
