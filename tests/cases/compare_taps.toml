# hand-made sign-off configuration without a Boost gate
[library]
cells = ["slice_tap"]
