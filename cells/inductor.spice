* buffer load inductor, q = 10 at 24 ghz by series loss

.subckt load_inductor a b
l1 a m 560p
r1 m b 8.44
.ends load_inductor
