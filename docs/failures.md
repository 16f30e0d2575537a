# Design failures

Each entry gives what failed, the run that showed it, its cause and its fix.

## 1. The DWA pointer jumped twice on its first clock in d_cosim

Seen in a d_cosim run of `rtl/dwa.sv` with three ones held: after reset the pointer went 0, 2, 6 within
half a nanosecond of one pd edge, where it must go to 3. The adc_bridge that turns pd into logic had
`in_low = 0.6` and `in_high = 1.2`, so a slow edge passed through the unknown state. Icarus takes both 0 to X
and X to 1 as rising edges. The bridges now use one threshold at vdd/2 (`benches/mod_dc.sp`).

## 2. The DWA's reset test saw unknown outputs

Seen in `tests/test_dwa.py` on its first run: `$isunknown` fired on the first code. The bench declared
`rst = 1` at time zero, which is no rising edge, so the asynchronous reset never acted. The bench now raises
reset after time zero, as a pad would.
