# mirquad: make targets. `make loop` is the main job (the whole transistor loop at tt, with its
# plot); `make test` runs the tests and the sign-off. Everything else is a step of those or a
# longer sweep whose results are recorded.
SHELL := /bin/bash
PY := .venv/bin/python
CORNER ?= tt
export MPLCONFIGDIR := $(CURDIR)/build/mplconfig
export PIP_CACHE_DIR := $(CURDIR)/build/pipcache

.PHONY: all loop model loop-behavioural ring rtl logic wires-report test pytest signoff tables plots clean \
	datasheet pn-plot

all: test

.venv/ok: requirements.txt
	/usr/bin/python3 -m venv .venv
	$(PY) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

# the closed loop at one corner (default tt): at tt the whole transistor loop beside the two-run
# form, elsewhere the two-run form; each from a preset start with a phase step and a frequency error
loop: .venv/ok
	$(PY) benches/pll.py loop --corner $(CORNER) --dir build/loop/$(CORNER)
	mkdir -p docs/img && if [ -f build/loop/$(CORNER)/lock.png ]; then cp build/loop/$(CORNER)/lock.png docs/img/lock_$(CORNER).png; fi

# the development loop with behavioural PFD, pump, ring and divider
loop-behavioural: .venv/ok
	$(PY) benches/loop_behavioural.py

# tuning curves of every band at one corner, with their plot
ring: .venv/ok
	$(PY) benches/ring.py --corner $(CORNER) --dir build/ring/$(CORNER)
	mkdir -p docs/img && cp build/ring/$(CORNER)/tuning.png docs/img/tuning_$(CORNER).png

# sizing tables (generated files, committed): gm/ID and FO4 delay at tt, ss_hot and ff_cold, and
# the ring's band plan (its buffers loaded by 5 fF and a kit BUFx2) at every corner (about 15
# minutes a corner on two cores)
tables:
	python3 tools/sweep.py --corner tt --temp 25 --out tables
	python3 tools/sweep.py --corner ss --temp 105 --out tables --tag ss_hot
	python3 tools/sweep.py --corner ff --temp 0 --out tables --tag ff_cold
	for c in tt ss_cold ss_hot ff_cold ff_hot; do python3 tools/sweep.py --ring $$c --jobs 2 --loads buf; done

# the model bench at one corner: block fits, loop analysis at the R/C extremes, jitter by source
model: .venv/ok
	$(PY) benches/pll.py model --corner $(CORNER) --dir build/model/$(CORNER)

# fits of the loop model at the five corners, from the schematic (generated files, committed),
# each with the top-level ring's offset from the fitted one (ring.top_ratio, a short run of the
# whole transistor deck): the logic bench reads them; the model bench fails where its fresh fit
# moved from them, the loop bench's row cycles_start where the offset did
.PHONY: fits
fits: .venv/ok
	$(PY) tools/fits.py --corners tt,ss_cold,ss_hot,ff_cold,ff_hot --out fits

# the controller's RTL: its pump table is the one in mirquad/cptable.py, and it lints clean
rtl:
	python3 tools/cptable_sv.py --check
	verilator --lint-only -Wall --top-module mirquad_ctrl rtl/*.sv
	iverilog -g2012 -Wall -s mirquad_ctrl -o /dev/null rtl/*.sv

# the controller's bench: rtl/ in Icarus (cocotb) around the plant on the five committed fits,
# and the reset test
logic: .venv/ok
	$(PY) benches/logic.py --dir build/logic

# the controller through OpenROAD-flow-scripts' stock asap7 flow (flow/config.mk, two threads),
# timed on its routed layout one corner at a time; then the layout's picture
# (docs/img/ctrl_layout.png, generated) from that run
.PHONY: flow flow-plot
flow: .venv/ok
	$(PY) benches/flow.py --dir build/flow/run

flow-plot:
	$${PYTHON_EXE:?the Python with the klayout module} tools/flow_plot.py build/flow/run docs/img/ctrl_layout.png

# the duty trim of ck_wr at one corner (default tt): inputs of 44, 50 and 56 %, seeds 1 to 8 of
# the corrector, its buffer and the detector, the controller's two chopped passes on the
# detector's decisions (benches/dcc.py)
.PHONY: dcc
dcc: .venv/ok
	$(PY) benches/dcc.py --corner $(CORNER) --dir build/dcc/$(CORNER)

# the doubled-wire-load report (docs/wires.md, docs/img/wires.png, generated) from the last
# signoff run
wires-report: .venv/ok
	$(PY) tools/wires_report.py build/signoff/mirquad

# the phase noise by source, an estimate from the edge model's linearised loop on the committed
# fits of ss_hot and tt (docs/img/phase_noise_<corner>.png, generated)
pn-plot: .venv/ok
	$(PY) -m mirquad.pnplot --fit fits/ss_hot.json --fit fits/tt.json --out-dir docs/img

# the datasheet (docs/datasheet.md, generated) from docs/datasheet.in.md and the last signoff run
datasheet: .venv/ok
	$(PY) tools/datasheet.py build/signoff/mirquad

pytest: .venv/ok
	$(PY) -m pytest -q -p no:cacheprovider tests

signoff: .venv/ok
	@echo "signoff/pending (rows not met yet, and parts not built yet):"
	@cat signoff/pending
	/usr/bin/time -f "signoff run: wall %e s, user %U s, system %S s (signoff and every bench it ran; R19 holds the user time)" \
	  signoff run signoff/mirquad.toml

test: pytest signoff

clean:
	rm -rf build .venv
