# pga6db15: a 6 dB, 2-bit stage at 20 MS/s, whose OTA needs more current than the 1.5 mA limit allows

[stage]
name = "pga6db15"
step_db = 6.0
bits = 2
fs_mhz = 20.0
settling_pct = 0.1
swing_vpp = 0.8         # differential, at the output
load_pf = 0.5           # ADC sampling capacitance on each output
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
