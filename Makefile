# ---------------------------------------------------------------------------
# Makefile  tobttd build, tests, benches and sign-off
# ---------------------------------------------------------------------------

CONFIG  ?= signoff/tobttd.toml
BENCH   ?= channel
CORNER  ?= tt

LOGIC_NETLIST = build/logic/delay_decode.sp

.PHONY: all build logic test bench channel characterise signoff clean

all: build

build: logic

# ---- logic ----
logic: $(LOGIC_NETLIST)

$(LOGIC_NETLIST): rtl/delay_decode.sv flow/decode_synth.tcl flow/decode_netlist.tcl
	mkdir -p build/logic
	TMPDIR=/tmp yosys -q -l build/logic/yosys.log -c flow/decode_synth.tcl
	tclsh flow/decode_netlist.tcl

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
	signoff sim $(CONFIG) characterise --corner tt
	tclsh trim/write_constants.tcl build/signoff/tobttd.sim.characterise/spec/characterise/tt/command.log trim/constants.tcl

# ---- sign-off ----
signoff: build
	@for config in signoff/*.toml; do \
	    case $$config in *.limits.toml) continue ;; esac; \
	    echo "== signoff run $$config"; \
	    signoff run $$config || exit 1; \
	done

clean:
	rm -rf build
