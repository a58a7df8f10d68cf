inputs = ["a", "b"]

[[stage]]
name = "s1"
cell = "boost_buf"
phase = "a"
inputs = ["a"]

[[stage]]
name = "s2"
cell = "boost_pp"
phase = "b"
inputs = ["s1", "b"]

[[stage]]
name = "s3"
cell = "boost_buf"
phase = "a"
inputs = ["s2"]

[[stage]]
name = "s4"
cell = "boost_pp"
phase = "b"
inputs = ["s3", "s1"]

[[stage]]
name = "s5"
cell = "boost_buf"
phase = "a"
inputs = ["s4"]

[[stage]]
name = "s6"
cell = "boost_pp"
phase = "b"
inputs = ["s5", "s3"]
