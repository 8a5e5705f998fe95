# ------------------------------------------------------------------------------
# Makefile.inc        benches at the crossings of the ranges
# ------------------------------------------------------------------------------

CROSSINGS_CONFIG  = crossings/crossings.toml
CROSSINGS_BENCHES = decision taps kick current window
CROSSINGS_CORNERS = ff_hot_low_supply,ss_hot_high_supply,ss_cold_passives_low,ff_hot_passives_high

.PHONY: crossings

# Outside CI. The corners are named because the included limits also hold tt,
# slow and fast. A missed row ends signoff sim nonzero, and the logs stay in
# build/crossings either way.
crossings: rtl layout
	signoff sim $(CROSSINGS_CONFIG) $(CROSSINGS_BENCHES) --corner $(CROSSINGS_CORNERS) \
	    --out build/crossings -j 3
