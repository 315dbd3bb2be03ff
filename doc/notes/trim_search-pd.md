# trim_search: pd in mid-search on the transistor-level trim

The trim bench can raise the tester's pd for a while during the search.
`make trim-pd` runs the bench at tt with pd high from 655 us to 945 us,
which is from the start of trial 2 (the clock edge at 650 us) to the end of
trial 4 (950 us). The times are the bench's parameters `pd_rise_us` and
`pd_fall_us`, given with `--at`, so any other pulse can be run the same way:

    signoff sim signoff/snorra.toml trim --corner tt --samples 0 \
        --at pd_rise_us=655 --at pd_fall_us=945 --out build/signoff/trim_pd

Both must be given, and the pulse must end before the code is read at
1.35 ms, or the bench fails. Without them pd is held low through trim.

## Result

Run: `make trim-pd` on 2026-12-26, 01:30 UTC, with the pd switches in every
block. The DAC and mirrors are their extracted layouts, and the core,
start-up and comparator are schematics. A first run at 01:09 UTC, when pd
reached only the start-up latch, gave the same code, done and fail.

| figure | with the pd pulse | without it |
|---|---|---|
| code at 1.35 ms | 0 | 15 |
| done at 1.35 ms | high (1.8 V) | high |
| fail at 1.35 ms | high | low |

The run without the pulse is `signoff sim signoff/snorra.toml trim --corner
tt --samples 0` of 01:08 UTC the same day, with out_err_pct 0.548 % at the
best code 15.

pd rose at 655.5 us at the buffer's output, and done and fail rose together
at 750.7 us, the rising edge that ends trial 2, as cmp_en fell. Only the MSB
trial was read before that edge, and at tt it reads low, so the held code
is 0. With the pulse signoff reports main_tt, main_corners and search as
missed (out_err_pct 29.2 %, code error 15 LSB) and exits non-zero, as it
must for a wrong code. fuse_follow still reads 0.

The times at which done, fail and pd moved come from a copy of the run's
deck with five more `meas` lines and without the code sweep, run in a
scratch folder and not committed.
