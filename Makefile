# ---------------------------------------------------------------------------
# Makefile  tobttd build, tests, benches and sign-off
# ---------------------------------------------------------------------------

CONFIG  ?= signoff/tobttd.toml
BENCH   ?= channel
CORNER  ?= tt

LOGIC_NETLIST = build/logic/delay_decode.sp build/logic/tobttd_ctrl.sp
MODEL_OSDI    = build/model/tobttd_channel.osdi
LAYOUT_CELLS  = tap apcell term
ANNOTATED     = apcell term
LAYOUT_GDS    = $(LAYOUT_CELLS:%=build/layout/%.gds)
MAGICRC       = $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: all build logic layout annotate model plot curves curves-beam test bench channel characterise crossed signoff clean

all: build

build: logic layout annotate model

# ---- logic ----
logic: $(LOGIC_NETLIST)

build/logic/delay_decode.sp: rtl/delay_decode.sv flow/logic_synth.tcl flow/logic_netlist.tcl
	mkdir -p build/logic
	LOGIC_TOP=delay_decode TMPDIR=/tmp yosys -q -l build/logic/yosys.log -c flow/logic_synth.tcl
	tclsh flow/logic_netlist.tcl delay_decode

# The channel still instances the bare decode: with the kit's latches in its
# netlist, ngspice's .noise gives a wrong gain (Design failures, Control block).
build/logic/tobttd_ctrl.sp: rtl/delay_decode.sv rtl/tobttd_ctrl.sv flow/logic_synth.tcl flow/logic_netlist.tcl flow/latch_map.v | build/logic/delay_decode.sp
	mkdir -p build/logic
	LOGIC_TOP=tobttd_ctrl TMPDIR=/tmp yosys -q -l build/logic/yosys_ctrl.log -c flow/logic_synth.tcl
	tclsh flow/logic_netlist.tcl tobttd_ctrl

# ---- channel model ----
model: $(MODEL_OSDI)

$(MODEL_OSDI): model/tobttd_channel.va
	mkdir -p build/model
	openvaf $< -o $@

# ---- layout ----
# One Magic run draws every leaf; the generator cells it saves under
# build/layout/gen are shared, so the leaves are never drawn in parallel.
layout: $(LAYOUT_GDS)

$(LAYOUT_GDS) &: $(filter-out layout/annotate.tcl,$(wildcard layout/*.tcl))
	test -n "$(PDK_ROOT)"
	rm -rf build/layout
	mkdir -p build/layout
	cd build/layout && CELLS="$(LAYOUT_CELLS)" magic -dnull -noconsole -rcfile $(MAGICRC) \
	    ../../layout/core.tcl </dev/null >layout.log 2>&1 || { cat layout.log; exit 1; }
	grep -E '^layout:|^[a-z0-9_]+ +(group|[a-z0-9_]+ +[0-9.]+) ' build/layout/layout.log
	grep '^well ' build/layout/layout.log >build/layout/wells.txt
	for gds in $(LAYOUT_GDS); do test -s $$gds || exit 1; done

# Schematic devices with Magic's capacitance: the benches probe devices by
# their schematic names, which Magic's own netlist renumbers.
annotate: $(ANNOTATED:%=build/annotated/%.spice)

build/annotated/%.spice: build/layout/%.gds circuit/%.sp layout/annotate.tcl layout/extract.toml
	mkdir -p build/annotated
	signoff extract layout/extract.toml $* >build/annotated/$*.log 2>&1 || { cat build/annotated/$*.log; exit 1; }
	tclsh layout/annotate.tcl $* circuit/$*.sp build/extracted/$*.spice $@ build/layout/wells.txt

plot: doc/tap_layout.png doc/apcell_layout.png doc/term_layout.png

doc/%_layout.png: build/layout/%.gds layout/plot.py
	klayout -zz -rd gds=$< -rd png=$@ -r layout/plot.py

# ---- datasheet curves ----
# The channel and pulse benches write their curves beside their figures;
# the plots of the typical corner are committed in doc/. signoff sim also
# exits 1 on a missed row (the noise figure), so its status does not gate the
# plots. The benches write their tables last into emptied run folders, and
# the plot refuses a table that is missing or cut short.
CURVES_RUN = build/curves

curves: build
	command -v gnuplot >/dev/null || { echo "curves: gnuplot is missing (Debian's gnuplot-nox)"; exit 1; }
	rm -rf $(CURVES_RUN)
	-signoff sim $(CONFIG) channel --corner tt --samples 0 --out $(CURVES_RUN)/channel
	-signoff sim $(CONFIG) pulse --corner tt --samples 0 --out $(CURVES_RUN)/pulse
	tclsh plot/curves.tcl doc $(CURVES_RUN)/channel/spec/channel/tt $(CURVES_RUN)/pulse/spec/pulse/tt

# ---- tests ----
test: build
	tclsh tests/run.tcl

# ---- benches ----
bench: build
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

channel: build
	signoff sim $(CONFIG) channel --corner tt

# Trim targets: written to trim/constants.tcl, which is committed
characterise: build
	signoff sim $(CONFIG) characterise --corner tt,ss_cold,ss_hot,ff_cold -j 4 --out build/characterise
	tclsh trim/write_constants.tcl trim/constants.tcl \
	    $(foreach corner,tt ss_cold ss_hot ff_cold,build/characterise/spec/characterise/$(corner)/command.log)

# Beam pattern for the datasheet, outside CI: the model bench at tt
BEAM_OUT ?= build/curves/beam

curves-beam: build
	signoff sim $(CONFIG) model --corner tt --out $(BEAM_OUT)
	tclsh model/plot_beam.tcl $(BEAM_OUT)/spec/model/tt/beam_pattern.txt doc/beam_pattern.png tt

# Crossed corners, outside CI: each block's shortest bench once, and the
# channel and pulse benches at slow transistors on the high supply
CROSSED = ss_hot_rclow,ss_hot_high,ff_hot_low,ff_cold_rchigh,sf_typ,fs_typ
crossed: build
	signoff sim bench/crossed.toml apcell_ac link_ac cell_op servo_loop lna_ac lna_op lna_loop sum_op startup bias_loop \
	    --corner $(CROSSED) -j 8 --out build/crossed
	signoff sim bench/crossed.toml channel --corner ss_hot_high --samples 0 --out build/crossed/channel
	signoff sim bench/crossed.toml pulse --corner ss_hot_high --samples 0 --out build/crossed/pulse

# ---- sign-off ----
signoff: build
	@for config in signoff/*.toml; do \
	    case $$config in *.limits.toml) continue ;; esac; \
	    echo "== signoff run $$config"; \
	    signoff run $$config || exit 1; \
	done

clean:
	rm -rf build
