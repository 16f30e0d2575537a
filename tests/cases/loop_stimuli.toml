# ------------------------------------------------------------------------------------------
# loop_stimuli.toml  inputs of the loop model's tests
# ------------------------------------------------------------------------------------------

# tones of the textbook SQNR check, dBFS
[ideal_tone]
levels_dbfs = [-5.0, -20.0]

# coupling gain errors against the ideal weight, percent
[coupling]
level_dbfs = -5.0
errors_pct = [-5.0, 5.0]
periods    = [119, 121, 123, 125, 127, 129, 131, 133]

# the overload run's input: reset held at 0 V, 1.2 of full scale, then half scale (volts, cycles)
[burst]
reset_cycles = 30
burst_v      = 0.72
burst_cycles = 30
after_v      = 0.3
after_cycles = 400

# a -5 dBFS tone that starts at its peak: a 0.34 V step at the first cycle
[tone_at_peak]
level_dbfs = -5.0
periods    = 127
cycles     = 1200

# output swings of both OTAs, differential peak, volts (not measured by any bench yet)
[swing]
values_v = [0.9, 1.2, 1.8]
