* buffer load inductor, q = 10 at 24 ghz by series loss

.subckt load_inductor a b
l1 a m 330p
r1 m b 4.98
.ends load_inductor
