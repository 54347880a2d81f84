CROSSINGS_CONFIG  := crossings/kursa_crossings.toml
CROSSINGS_CORNERS := x_ss_cold_tm,x_ff_hot_lv,x_ff_hot_lv_bcs,x_ss_cold_bcs,x_ff_hot_wcs
CROSSINGS_OUT     := build/crossings

# Each block's shortest bench; the amplifier has two, loop and headroom, and the read path
# two, settle and noise.
CROSSINGS_BENCHES := drivers buffer bias loop headroom settle noise

.PHONY: crossings

# OUTSIDE CI
# Two runs at a time. The table is printed even when a row is missed, and the exit status
# is signoff's.
crossings: all
	$(SIGNOFF) sim $(CROSSINGS_CONFIG) $(CROSSINGS_BENCHES) --corner $(CROSSINGS_CORNERS) \
	  -j 2 --out $(CROSSINGS_OUT); status=$$?; \
	  cat $(CROSSINGS_OUT)/spec/table.md; exit $$status
