kind = "cells"

[[spec]]
name = "window_buf"
figure = "window.buf_eval"
cell = "boost_buf"
max = 1.0

[[spec]]
name = "swing_buf_high"
figure = "swing.buf_high"
cell = "boost_buf"
min = 0.9

[[spec]]
name = "wish"
figure = "swing.buf_low"
cell = "boost_buf"
max = 0.01
stretch = true
