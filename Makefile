TCLSH ?= tclsh
SIGNOFF ?= signoff
MAGIC ?= magic
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
CONFIG := signoff/biorix.toml

generated := spice/array.sp benches/read.sp benches/pattern.sp benches/row_nodeset.inc benches/slice_nodeset.inc benches/gmid_design.inc \
	benches/model_read.sp benches/model_row.sp benches/power.sp benches/sleep_read.sp

.PHONY: all layout check-generated test read signoff crossings noise input-timing offset-large plots yield clean

all: $(generated) layout

spice/array.sp: scripts/gen_array.tcl
	$(TCLSH) scripts/gen_array.tcl

benches/read.sp benches/pattern.sp benches/row_nodeset.inc benches/slice_nodeset.inc benches/model_read.sp benches/model_row.sp \
		benches/power.sp benches/sleep_read.sp &: scripts/gen_benches.tcl spice/sense_row.sp
	$(TCLSH) scripts/gen_benches.tcl

benches/gmid_design.inc: scripts/gmid.tcl scripts/gmid_sweep.sp spice/sense_row.sp
	$(TCLSH) scripts/gmid.tcl

# the drawn sense-amplifier row, redrawn on every call because a planted
# fault patches its scripts; Magic leaves out EXTBlock over the rppd bodies
layout:
	rm -rf build/layout
	$(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) layout/sense_row.tcl < /dev/null
	test -s build/layout/sense_row_magic.gds
	$(TCLSH) layout/extblock.tcl build/layout/sense_row_magic.gds build/layout/sense_row.gds

# regenerate from scratch and compare with the committed copies
check-generated:
	rm -f $(generated)
	$(MAKE) all
	git diff --exit-code -- $(generated)

test:
	$(TCLSH) tests/all.tcl

# one read at the typical corner: access time and bitline split
read: all
	$(SIGNOFF) sim $(CONFIG) read --corner tt --at temp=27 | grep -E '^row (read_access|bitline_split|function_corners|read_supply_current),'

# each block's shortest bench at the crossings of the ranges, outside CI
crossings: all
	$(TCLSH) scripts/crossings.tcl

# the noise estimate of the preamplifier and latch, outside CI
noise: all
	$(SIGNOFF) sim crossings/biorix.toml noise --corner tt,ss_cold,ff_hot

# setup and hold of every input at the pins, outside CI
input-timing: all
	$(SIGNOFF) sim crossings/biorix.toml input_timing --corner tt,ss_cold,ff_hot --at temp=-40,85

# the extracted row's offset over 200 mismatch samples at ff_hot, outside CI
offset-large: all
	$(SIGNOFF) sim $(CONFIG) offset --corner ff_hot --samples 200 -j 2 --out build/offset-large

# the datasheet's plots from a sign-off run folder, drawn by gnuplot
RUN ?= build/signoff/biorix
plots:
	$(TCLSH) scripts/plots.tcl $(RUN) doc

# the model's die screen: the model bench at each corner, then the March
# over 1,000 sampled dies in both MARGIN states, outside CI
yield: all
	$(TCLSH) scripts/yield.tcl 1000 2

signoff: all
	$(SIGNOFF) run $(CONFIG)

clean:
	rm -rf build
