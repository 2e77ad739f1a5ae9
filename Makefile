TCLSH ?= tclsh
SIGNOFF ?= signoff
MAGIC ?= magic
KLAYOUT ?= klayout
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
CONFIG := signoff/biorix.toml

generated := spice/array.sp benches/read.sp benches/pattern.sp benches/row_nodeset.inc benches/slice_nodeset.inc benches/gmid_design.inc \
	benches/model_read.sp benches/model_row.sp benches/power.sp benches/sleep_read.sp

.PHONY: all layout row-layout array-layout check-generated test read signoff crossings noise input-timing offset-large plots pictures yield clean

all: $(generated) layout

spice/array.sp: scripts/gen_array.tcl
	$(TCLSH) scripts/gen_array.tcl

benches/read.sp benches/pattern.sp benches/row_nodeset.inc benches/slice_nodeset.inc benches/model_read.sp benches/model_row.sp \
		benches/power.sp benches/sleep_read.sp &: scripts/gen_benches.tcl spice/sense_row.sp
	$(TCLSH) scripts/gen_benches.tcl

benches/gmid_design.inc: scripts/gmid.tcl scripts/gmid_sweep.sp spice/sense_row.sp
	$(TCLSH) scripts/gmid.tcl

layout: row-layout array-layout

# the drawn sense-amplifier row, redrawn on every call because a planted
# fault patches its scripts; Magic leaves out EXTBlock over the rppd bodies
row-layout:
	rm -rf build/layout/cells build/layout/sense_row_magic.gds build/layout/sense_row.gds
	$(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) layout/sense_row.tcl < /dev/null
	test -s build/layout/sense_row_magic.gds
	$(TCLSH) layout/extblock.tcl build/layout/sense_row_magic.gds build/layout/sense_row.gds

# the bitcell array, and the cell alone on its tap row, redrawn on every
# call for the same reason
array-layout:
	rm -rf build/layout/array build/layout/array.gds build/layout/bitcell.gds
	$(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) layout/array.tcl < /dev/null
	test -s build/layout/array.gds
	test -s build/layout/bitcell.gds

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

# the layout pictures in doc/: the whole row, and the array's lower left
# corner of 4 by 4 cells with its tap row
pictures: layout
	$(KLAYOUT) -zz -r layout/picture.py
	$(KLAYOUT) -zz -r layout/picture.py -rd gds=build/layout/array.gds -rd cell=array -rd png=doc/array_corner.png \
		-rd window=-0.5,-1.45,16,4.65 -rd size=1320x488 -rd text=0.2

# the model's die screen: the model bench at each corner, then the March
# over 1,000 sampled dies in both MARGIN states, outside CI
yield: all
	$(TCLSH) scripts/yield.tcl 1000 2

signoff: all
	$(SIGNOFF) run $(CONFIG)

clean:
	rm -rf build
