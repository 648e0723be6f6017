# Test case, generated from specs/flash5.toml by one edit
# Five-bit fully differential flash converter, one specification for both kits

[converter]
name = "flash5"
resolution = 5
sample_rate_hz = 100e6
encoder = "and2"                 # "and2" or the bubble-correcting "and3"
clock_duty = 0.5

[budget]
power_mw = 5.0                   # whole converter, every corner
offset_sigma_lsb = 0.06          # input referred, one comparator
kickback_plan_lsb = 0.125        # planned against the 0.25 LSB row
kickback_limit_lsb = 0.25
kickback_settle_lsb = 0.03125    # ladder settles the kick to 1/32 LSB
regeneration_fraction = 0.4      # of the half period
preamp_tau_fraction = 0.3333     # of the half period
prediction_tolerance = 0.30
offset_prediction_tolerance = 0.35
bias_spread = 0.15               # tail current spread the bias generator must hold over corners

# Offset shares, as fractions of the offset variance
[budget.offset_share]
input = 0.50
load = 0.20
latch = 0.20
ladder = 0.10

# Power shares of the whole converter, as fractions of power_mw
[budget.power_share]
preamp = 0.70
latch = 0.12
ladder = 0.10
clock = 0.03
digital = 0.05

[kit.sky130]
supply_v = 1.8
supply_min_v = 1.62
supply_max_v = 1.98
full_scale_vpp = 1.0
nmos = "sky130_fd_pr__nfet_01v8"
pmos = "sky130_fd_pr__pfet_01v8"
ladder_resistor = "sky130_fd_pr__res_high_po_0p35"
load_resistor = "sky130_fd_pr__res_high_po_0p35"

[kit.sg13g2]
supply_v = 1.2
supply_min_v = 1.08
supply_max_v = 1.32
full_scale_vpp = 0.8
nmos = "sg13_lv_nmos"
pmos = "sg13_lv_pmos"
ladder_resistor = "rppd"
load_resistor = "rppd"
