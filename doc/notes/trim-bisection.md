# Trim searches by bisection

The ring frequency rises with ftrim and the rising threshold of the power-good detector rises with pgtrim (code 15 selects the lowest tap). Both trim searches therefore bisect over the codes until two measured codes lie on either side of the target, and then take the nearer of the two, with a tie going to the lower code. That is the code that a search over every code would pick from the same figures, provided the figure is monotonic in the code. A code that gives no figure (no settled ring, or no pg edge on the ramp) is passed over, as before, and the next code towards the middle of the remaining range is measured in its place. A target beyond either end of the range gives the end code.

The ring search (osc_search) measures the frequency at 27 C and 0.80 V and needs three or four ring runs in place of eight. The detector search (pg_search) bisects on the fast ramp (50 kV/s) first. The fast ramp reads about one code late. The code that it finds is therefore ramped slowly (5 kV/s), the gap between that reading and 1.70 V is divided by the code step of the fast readings, and a second bisection on the slow ramp starts that many codes away. It steps out from there until slow readings lie on both sides of 1.70 V. The slow ramp decides, and each code is ramped slowly at most once. A search takes four fast ramps and two or three slow ones, in place of sixteen fast ramps and three to five slow ones.

The whole-circuit benches trim through the same two functions, so their codes do not change either. The osc_trim bench no longer prints the frequency of every code. Run it with `--at sweep=1` (as `make curves` does) when you need the full curve, and it then reads the codes that the search passed over.

## Check on the schematic

The searches over every code were run from a copy of commit 7383ec9 (old) and the bisections from commit ad42ab4 (new), with the same commands:

```
signoff sim signoff/siccoldstart.toml osc_trim --corner tt,ss,ff -j 2 --out build/sim/old_osc   (and new_osc)
signoff sim signoff/siccoldstart.toml pg_trim --corner tt,ss,ff --samples 0 -j 2 --out build/sim/old_pg   (and new_pg)
signoff sim signoff/siccoldstart.toml pg_trim --corner ss -j 2 --out build/sim/old_pg_samples   (and new_pg_samples)
```

The ring oscillator, test mux and power-good detector are schematics in these runs. Every code and every printed figure is the same in the old and the new runs, at each temperature of pg_trim and for each of the 20 mismatch samples at ss (codes 3 to 8).

| corner | ftrim | ring runs, old / new | pgtrim | fast ramps, old / new | slow ramps, old / new |
|---|---|---|---|---|---|
| tt | 3 | 8 / 3 | 8 | 16 / 4 | 4 / 2 |
| ss | 5 | 8 / 3 | 5 | 16 / 4 | 5 / 3 |
| ff | 1 | 8 / 3 | 10 | 16 / 4 | 3 / 2 |
| ss, 20 samples | | | 3 to 8 | 16 / 4 | 4 to 5 / 2 to 3 |

The CPU time below is the user and system time of the whole `signoff sim` command (GNU time), with the machine shared by other runs. It includes the measurements after the trim, which did not change.

| run | old | new |
|---|---|---|
| osc_trim, tt, ss and ff, 6 runs | 342 s | 161 s |
| pg_trim, tt, ss and ff at 0, 27 and 70 C, 9 runs | 148 s | 110 s |
| pg_trim at ss with 20 mismatch samples, 23 runs | 425 s | 320 s |
