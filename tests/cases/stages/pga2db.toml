# pga2db: coarse steps at a slower clock, a tighter settling band, a smaller swing and a larger load

[stage]
name = "pga2db"
step_db = 2.0
bits = 3
fs_mhz = 10.0
settling_pct = 0.02
swing_vpp = 0.6         # differential, at the output
load_pf = 1.0           # ADC sampling capacitance on each output
noise_uv = 400.0        # output rms at code 0; a target, not a limit
idd_max_ma = 1.5        # supply current at 1.2 V
area_max_um2 = 30000.0  # the whole stage with its OTA and bias

[clock]
nonoverlap_ns = 1.0     # between p1 and p2
early_ns = 0.5          # p1e falls this much before p1

[supply]
vdd = 1.2
vdd_min = 1.08
vdd_max = 1.32

[common_mode]
vcm = 0.54              # output and bottom plates
vcmi = 0.3              # OTA input (PMOS pair), summing node reset
