# Suwave: build, simulate and check.
#   make                          the leaf schematics' netlists (xschem), the synthesised search logic as kit cells,
#                                 demod_core's layout and its extracted netlist for sign-off (rs_int on its diode), the
#                                 envelope model (OpenVAF) and the logic for Icarus
#   make sim BENCH=chain CORNER=tt one bench at one corner (signoff sim)
#   make chain-tt                 the main job: the whole chain at tt and docs/chain_tt.png
#   make logic                    the search logic's Icarus benches (benches/logic.sh) into build/logic
#   make test                     pytest, then `signoff run` whole on each configuration in signoff/
#   make crossings                each block's shortest bench at the crossings (sweeps/crossings.toml), outside
#                                 CI, and docs/crossings.md from the runs
#   make index-range              the chain over a rising index staircase at each corner, 1 mA and 0 mA, outside CI,
#                                 and docs/index-range.md from the runs (design review R4-7)
#   make noise                    the noise estimate at L - VAVE (benches/noise.sp, measure/noise.py), outside CI
#   make chain-mc                 the chain's 16-bit m = 10% pattern at 1 mA on six mismatch samples at each
#                                 corner (sweeps/chain_mc.toml), outside CI, and docs/chain-mc.md from the runs
#   make dr3                      design review DR3's power-up variants of the chain (sweeps/dr3.toml), outside CI,
#                                 and docs/dr3.md from the runs
#   make flow                     the search logic through the kit's stock OpenROAD flow (flow/run.sh) in build/flow
#   make flow-png                 docs/sar_layout.png from that flow's routed block
SHELL    := /bin/bash
PDK_ROOT ?= /opt/pdk
PYTHON   ?= python3
CELLS    := rect limiter ripple ref ldo por demod_core
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
NETLISTS := $(CELLS:%=build/netlist/%.spice)
HD       := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd
SAR_PORTS := CLK=clk RST_N=rst_n CMP=cmp TRIM3=trim[3] TRIM2=trim[2] TRIM1=trim[1] TRIM0=trim[0] \
  $(foreach i,0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15,TAP$(i)=tap[$(i)]) READY=ready
BENCH    ?= chain
CORNER   ?= tt

.PHONY: all netlists sar layout model extracted sim test clean crossings logic index-range noise dr3 chain-mc
all: netlists sar layout model extracted

netlists: $(NETLISTS)

# xschem writes each leaf schematic as a .subckt whose ports are its pin symbols, in file order.
# It runs with its own HOME (xschem wants $HOME/.xschem) and an in-memory undo, so parallel runs are safe.
build/netlist/%.spice: xschem/%.sch xschem/%.sym
	@mkdir -p build/netlist build/xschem-home/.xschem
	HOME=$(CURDIR)/build/xschem-home xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set top_is_subckt 1; set undo_type memory' -o build/netlist $< > build/netlist/$*.log 2>&1
	@grep -q '^\.subckt $* ' $@ || { echo "xschem wrote no .subckt $* (see build/netlist/$*.log)"; rm -f $@; exit 1; }

# The search logic: Yosys (read_slang) to sky130_fd_sc_hd, then the gate netlist as a SPICE subcircuit of
# the kit's cells (with the clock buffer and DATA-load cells that the levels above and benches use).
sar: build/sar/sar.spice build/sar/sar_evt.spice
# The same logic as event-driven XSPICE gates behind kit port cells, for the carrier-rate benches
build/sar/sar_evt.spice: rtl/sar.sv rtl/sar_evt.tcl tools/gl2xspice.py tools/gl2spice.py
	@mkdir -p build/sar
	TMPDIR=/tmp yosys -c rtl/sar_evt.tcl > build/sar/yosys_evt.log 2>&1 || { tail -20 build/sar/yosys_evt.log; exit 1; }
	$(PYTHON) tools/gl2xspice.py build/sar/sar_evt.json $(HD)/spice/sky130_fd_sc_hd.spice $@ --top sar \
	  --name sar_evt --ports "$(SAR_PORTS)" --extra sky130_fd_sc_hd__inv_1 sky130_fd_sc_hd__dfrtp_1
build/sar/sar.spice: rtl/sar.sv rtl/sar.tcl tools/gl2spice.py
	@mkdir -p build/sar
	LIB=$(HD)/lib/sky130_fd_sc_hd__tt_025C_1v80.lib TMPDIR=/tmp yosys -c rtl/sar.tcl > build/sar/yosys.log 2>&1 \
	  || { tail -20 build/sar/yosys.log; exit 1; }
	$(PYTHON) tools/gl2spice.py build/sar/sar_gl.json $(HD)/spice/sky130_fd_sc_hd.spice $@ --top sar \
	  --ports "$(SAR_PORTS)" --extra sky130_fd_sc_hd__inv_1 sky130_fd_sc_hd__buf_1 sky130_fd_sc_hd__dfrtp_1

# The envelope model (OpenVAF) and the search logic compiled for Icarus, which d_cosim runs beside the model
# in ngspice (benches/model_cosim.sp); iverilog's note that 'unique' case qualities are ignored is expected
model: build/model/suwave_env.osdi build/model/sar.vvp
build/model/suwave_env.osdi: model/suwave_env.va
	@mkdir -p build/model
	openvaf $< -o $@ > build/model/openvaf.log 2>&1 || { cat build/model/openvaf.log; exit 1; }
build/model/sar.vvp: rtl/sar.sv
	@mkdir -p build/model
	iverilog -g2012 -o $@ $< > build/model/iverilog.log 2>&1 || { cat build/model/iverilog.log; exit 1; }

# demod_core's layout: Magic runs layout/demod_core.tcl, which places the kit's device generators and
# draws the wires; it writes build/layout/demod_core.mag and the generated device cells beside it
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
layout: build/layout/demod_core.mag build/extracted_rsint/demod_core.spice
build/layout/demod_core.mag: layout/demod_core.tcl
	@rm -rf build/layout; mkdir -p build/layout
	OUT=build/layout magic -dnull -noconsole -rcfile $(MAGICRC) $< > build/layout/magic.log 2>&1 </dev/null
	@grep -q 'demod_core bbox' build/layout/magic.log || { tail -20 build/layout/magic.log; rm -f $@; exit 1; }

# demod_core's extracted netlist with rs_int=600 on each p+/n-well diode, which sign-off simulates (the
# `extracted` key of its [[cell]] in signoff/demod_core.toml and signoff/suwave.toml): tools/extracted_rsint.py
# runs `signoff extract` (Magic and the match against the schematic, seconds) and writes the copy, leaving
# out wiring capacitors under 0.2 fF (1.1 % of the capacitance; ngspice 30 % faster on the chain). It is
# part of `layout`, so that a build that remakes the layout (a planted fault's too) remakes what is
# simulated; a layout that does not match its schematic stops here (the .mag alone:
# make build/layout/demod_core.mag)
extracted: build/extracted_rsint/demod_core.spice
build/extracted_rsint/demod_core.spice: build/layout/demod_core.mag build/netlist/demod_core.spice \
  tools/extracted_rsint.py signoff/demod_core.toml
	$(PYTHON) tools/extracted_rsint.py -D rsint_copy= --cmin 0.2e-15 signoff/demod_core.toml demod_core $@

# docs/demod_core_layout.png, the layout's picture (KLayout's Python module, the kit's layer colours),
# captioned with the script's last commit and the time it was made; a committed file, so it is remade only
# on demand, not by `all`
define LAYOUT_PNG
import sys
import klayout.db as db
import klayout.lay as lay
view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.load_layout(sys.argv[1], True)
view.load_layer_props(sys.argv[2])
view.max_hier()
caption = lay.Annotation()
caption.p1 = caption.p2 = db.DPoint(2, -4)
caption.fmt = sys.argv[4]
caption.style = lay.Annotation.StyleLine
caption.outline = lay.Annotation.OutlineDiag
view.insert_annotation(caption)
view.zoom_box(db.DBox(-2, -8, 190, 152))
view.save_image(sys.argv[3], 1000, 800)
endef
export LAYOUT_PNG
.PHONY: layout-png
layout-png: build/layout/demod_core.mag
	$(PYTHON) -c "$$LAYOUT_PNG" build/layout/demod_core.gds $(PDK_ROOT)/sky130A/libs.tech/klayout/tech/sky130A.lyp \
	  docs/demod_core_layout.png \
	  "demod_core: layout/demod_core.tcl at $$(git log -1 --format=%h -- layout/demod_core.tcl), make layout-png $$(date -u '+%Y-%m-%d %H:%M') UTC"

# The search logic through the kit's stock OpenROAD flow (ORFS, sky130hd, flow/config.mk): flow/run.sh runs
# it in build/flow/orfs and prints slack_slow_ns, slack_fast_ns and violations from the flow's reports
SAR_GDS := build/flow/orfs/results/sky130hd/sar/base/6_final.gds
.PHONY: flow flow-png
flow:
	SIGNOFF_DIR=build/flow bash flow/run.sh
$(SAR_GDS): rtl/sar.sv flow/config.mk flow/constraint.sdc flow/post_cts.tcl flow/pad_conb.tcl
	SIGNOFF_DIR=build/flow bash flow/run.sh

# docs/sar_layout.png, the routed block's picture from the flow's 6_final.gds (KLayout's Python module, the
# kit's layer colours), framed on the die and captioned with the flow's last commit; a committed file, so it
# is remade only on demand
define SAR_PNG
import sys
import klayout.db as db
import klayout.lay as lay
view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.load_layout(sys.argv[1], True)
view.load_layer_props(sys.argv[2])
view.max_hier()
box = view.active_cellview().cell.dbbox()
caption = lay.Annotation()
caption.p1 = caption.p2 = db.DPoint(box.left + 1, box.bottom - 2)
caption.fmt = sys.argv[4]
caption.style = lay.Annotation.StyleLine
caption.outline = lay.Annotation.OutlineDiag
view.insert_annotation(caption)
view.zoom_box(db.DBox(box.left - 2, box.bottom - 6, box.right + 2, box.top + 2))
view.save_image(sys.argv[3], 800, 800)
endef
export SAR_PNG
flow-png: $(SAR_GDS)
	$(PYTHON) -c "$$SAR_PNG" $(SAR_GDS) $(PDK_ROOT)/sky130A/libs.tech/klayout/tech/sky130A.lyp docs/sar_layout.png \
	  "sar: flow/ at $$(git log -1 --format=%h -- flow rtl/sar.sv), make flow-png $$(date -u '+%Y-%m-%d %H:%M') UTC"

sim: all
	signoff sim signoff/suwave.toml $(BENCH) --corner $(CORNER)

# The search logic's RTL in Icarus: the self-checking bench (tb/sar_tb.sv, cases in tests/cases/sar_cases.txt)
# and the reset test (tb/sar_reset_tb.sv); they print failures and unknown_outputs, as bench `logic` does
logic:
	SIGNOFF_DIR=$(CURDIR)/build/logic bash benches/logic.sh

# The main job: the whole chain at the typical corner, and a PNG of VRECT, VREG and DATA from its waveforms.
# signoff sim exits non-zero when a row misses; the PNG is written whenever the run left its waveforms, and
# the target then exits 0 if every missed row stands on the open list (as SIGNOFF OPEN does), non-zero if
# the run failed or a missed row is not listed (tools/sim_rows.py reads signoff's row lines; a stretch
# row's miss gates nothing, as in signoff run)
CHAIN_TT := build/signoff/suwave.sim.chain
chain-tt: all
	@mkdir -p build; status=0; \
	  signoff sim signoff/suwave.toml chain --corner tt --out $(CHAIN_TT) 2>&1 | tee build/chain-tt.log; \
	  status=$${PIPESTATUS[0]}; \
	  if [ -f $(CHAIN_TT)/spec/chain/tt/chain_waves.txt ]; then \
	    $(PYTHON) tools/plot_chain.py $(CHAIN_TT)/spec/chain/tt/chain_waves.txt docs/chain_tt.png || exit 1; \
	  else echo "chain-tt: the run left no waveforms (chain_waves.txt): no PNG"; fi; \
	  $(PYTHON) tools/sim_rows.py build/chain-tt.log signoff/pending $$status --config signoff/suwave.toml

# pytest, then signoff run whole on each configuration in signoff/ (its verdict's exit code stands);
# then each bench's wall time and the open list
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
test: all
	$(PYTHON) -m pytest -q
	@status=0; for c in $(CONFIGS); do signoff run $$c || status=1; \
	  $(PYTHON) tools/bench_times.py build/signoff/$$(basename $$c .toml)/report.json || status=1; done; \
	  echo "---- signoff/pending (open items) ----"; cat signoff/pending; exit $$status

# The crossings (outside CI): each block's shortest bench once at the four crossing corners, the chain at the
# first two; a bench that misses or fails there is kept in the table, so the runs' exit codes don't stop it.
XCORNERS := x_ss_cold_4v5,x_ff_hot_3v0,x_ss_rc_low,x_ff_rc_high
XBLOCKS  := rect limit_step ldo_dc ldo_loop ldo_step startup trim
crossings: all
	-signoff sim sweeps/crossings.toml $(XBLOCKS) --corner $(XCORNERS) --samples 0 -j 4 --out build/crossings/blocks \
	  > build/crossings-blocks.log 2>&1
	-signoff sim sweeps/crossings.toml chain --corner x_ss_cold_4v5,x_ff_hot_3v0 --samples 0 -j 4 \
	  --out build/crossings/chain > build/crossings-chain.log 2>&1
	$(PYTHON) tools/crossings.py sweeps/crossings.toml "make crossings of $$(git describe --always --dirty), \
	  $$(date -u '+%Y-%m-%d %H:%M')" build/crossings/blocks build/crossings/chain > docs/crossings.md

# The index range (outside CI; design review R4-7): the chain over eight copies of the 16-bit pattern at 10 to
# 30% (benches/chain_index_main.sp after the chain's steps 1 and 2) at each corner's drive at 1 mA and at 0 mA,
# two runs at a time (each runs its ngspice steps one after another: at most two ngspice processes); a run
# that misses or fails stays in the table, so signoff sim's exit code does not stop it, and
# tools/index_range.py writes docs/index-range.md (generated, with this command, its time and wall time)
index-range: all
	@mkdir -p build; start=$$(date -u +%s); \
	  signoff sim sweeps/index_range.toml chain_index --corner tt,ss_cold,ff_hot --at iload=0.001,0 --samples 0 \
	    -j 2 --out build/index_range > build/index-range.log 2>&1; status=$$?; \
	  wall=$$(( $$(date -u +%s) - start )); echo "index-range: signoff sim exited $$status after $$wall s"; \
	  when=$$(date -u -d @$$start '+%Y-%m-%d %H:%M'); \
	  title="make index-range of $$(git describe --always --dirty), $$when UTC, $$wall s of wall time for the six runs"; \
	  $(PYTHON) tools/index_range.py "$$title" build/index_range > docs/index-range.md.new \
	    && mv docs/index-range.md.new docs/index-range.md

# The chain over device mismatch (outside CI; the issue of decoding under mismatch): the chain's three steps,
# stopped after the 16-bit m = 10% pattern, on six fixed-seed mismatch samples at tt, ss_cold and ff_hot at
# 1 mA (sweeps/chain_mc.toml, row bit_errors_mc), one ngspice per run, as many runs at a time as there are
# cores; a sample that misses or fails stays in the table, so signoff sim's exit code does not stop it, and
# tools/chain_mc.py writes docs/chain-mc.md (generated, with this command, its time and wall time)
MC_SAMPLES ?= 6
chain-mc: all
	@mkdir -p build; start=$$(date -u +%s); \
	  signoff sim sweeps/chain_mc.toml chain_mc --corner tt,ss_cold,ff_hot --samples $(MC_SAMPLES) \
	    -j $$(nproc) --out build/chain_mc > build/chain-mc.log 2>&1; status=$$?; \
	  wall=$$(( $$(date -u +%s) - start )); echo "chain-mc: signoff sim exited $$status after $$wall s"; \
	  when=$$(date -u -d @$$start '+%Y-%m-%d %H:%M'); \
	  title="make chain-mc of $$(git describe --always --dirty), $$when UTC, $$wall s of wall time on $$(nproc) cores"; \
	  $(PYTHON) tools/chain_mc.py "$$title" build/chain_mc > docs/chain-mc.md.new \
	    && mv docs/chain-mc.md.new docs/chain-mc.md

# The noise estimate (outside CI): benches/noise.sp's .noise of L - VAVE at each corner, integrated by
# measure/noise.py (the datasheet's noise section quotes build/noise.log)
noise: all
	signoff sim sweeps/noise.toml noise --corner tt,ss_cold,ff_hot --samples 0 -j 3 --out build/noise \
	  > build/noise.log 2>&1; grep -h "= " build/noise/spec/noise/*/post.log
# DR3's power-up variants of the chain (outside CI, whose time is spent): each variant (benches/dr3.sh) at
# tt, ss_cold and ff_hot at 1 mA and at ss_cold at 0 mA, the weakest field; one ngspice per run, two runs at a
# time. A variant that misses or fails is kept in the table, so the runs' exit codes don't stop it; tools/dr3.py
# fails if a folder holds no run. docs/dr3.md names the commit and the runs' start and end.
DR3_BENCHES := dr3_base dr3_late dr3_ramp100 dr3_late_ramp100
dr3: all
	@mkdir -p build; date -u '+%Y-%m-%d %H:%M' > build/dr3-start.txt
	-signoff sim sweeps/dr3.toml $(DR3_BENCHES) --corner tt,ss_cold,ff_hot -j 2 --out build/dr3/1ma \
	  > build/dr3-1ma.log 2>&1
	-signoff sim sweeps/dr3.toml $(DR3_BENCHES) --corner ss_cold --at iload=0 -j 2 --out build/dr3/0ma \
	  > build/dr3-0ma.log 2>&1
	$(PYTHON) tools/dr3.py "make dr3 of $$(git describe --always --dirty), $$(cat build/dr3-start.txt) to $$(date -u '+%H:%M') UTC" \
	  "1 mA=build/dr3/1ma" "0 mA=build/dr3/0ma" > docs/dr3.md.new && mv docs/dr3.md.new docs/dr3.md

clean:
	rm -rf build
