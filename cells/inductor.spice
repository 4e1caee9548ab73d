* buffer load inductor, q = 10 at 24 ghz by series loss

.subckt load_inductor a b
l1 a m 370p
r1 m b 5.58
.ends load_inductor

* tail filter inductor, one turn: 0.3 ohm at dc, and q = 10 at 48 ghz by a parallel loss,
* so the tail loop sees the dc resistance and the filter sees its loss at 2 flo

.subckt tail_inductor a b
l1 a m 60p
r1 m b 0.3
r2 a m 181
.ends tail_inductor
