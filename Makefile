# fogrx: 1.25 Gb/s NRZ receiver slice on SKY130 1.8 V. `make help` lists the targets.
PYTHON ?= python3
CORNER ?= tt
export CORNER

# A wrong argument stops here with one line that names what is allowed (the benches check CORNER again).
CORNER_NAMES := tt ss ff ss_cold ff_hot_lv ss_rclow ff_rchigh
ifneq ($(words $(CORNER)) $(filter $(CORNER),$(CORNER_NAMES)),1 $(CORNER))
$(error CORNER=$(CORNER) is not a corner: allowed are $(CORNER_NAMES))
endif

# CHANNEL=FILE on budget, train and lane: a Touchstone channel (a 4-port, ports 1 and 3 in and 2 and 4 out, or a
# differential 2-port) in place of the stripline, fitted into the run's folder by model/budget.py, which also stops
# on a file it cannot use. The fit's least squares run on one BLAS thread, the project's one thread a run.
CHANNEL_RUN = $(if $(CHANNEL),FOGRX_CHANNEL=$(abspath $(CHANNEL)) OPENBLAS_NUM_THREADS=1 )

.PHONY: help budget lane lane-behav eq vco vco-start checks test kat signoff pending plots clean train logic model pdet pdet-mc layout ffe-stress flow sweeps datasheet

help:
	@echo "make budget              channel loss at 625 MHz, boost needed, eye estimate"
	@echo "make lane [CORNER=ss]    2^7-1 PRBS pad to word on transistors (tt by default)"
	@echo "  budget, train, lane CHANNEL=FILE: a Touchstone channel (.s4p: 1,3 in, 2,4 out; or a differential .s2p)"
	@echo "make lane-behav          the same deck on behavioural stand-ins (bench and measurement check)"
	@echo "make eq | make vco       the equaliser and VCO benches at CORNER (make vco-start: the ring's start-up runs)"
	@echo "make train [CORNER=ss]   characterise, train the logic on the model at +-200 ppm, plot the trace"
	@echo "make logic               the logic bench: rtl/ around the model, reset test, replay, synthesis"
	@echo "make model | make pdet   the model bench (lock at +-200 ppm) and the boost decision on transistors at CORNER"
	@echo "make pdet-mc SEED=N      the power comparison's residual after its trim, kit mismatch with seed N"
	@echo "make checks              each block's own short check at CORNER"
	@echo "make layout [CORNER=ss]  draw fogrx_ffe, DRC, LVS, extract, then eq and lane on it (LAYOUT=check: no benches)"
	@echo "make ffe-stress          the drawn fogrx_ffe's offset from the kit's stress parameters at CORNER (after make layout)"
	@echo "make flow                the logic through the kit's stock OpenROAD flow (sky130hd, slow and fast corners)"
	@echo "make sweeps [SWEEP=...]  lane from 8 start phases, model lock over ppm, channel length at five corners (and the"
	@echo "                         lane at its ends), jitter tolerance, bathtub, lane at ss_rclow and ff_rchigh (corners)"
	@echo "                         and on dies with the kit's mismatch at tt and ss, three seeds each (dies)"
	@echo "make datasheet           docs/datasheet.md from the last signoff run's tables (or the committed snapshot)"
	@echo "make test                known-answer tests, the layout built, signoff run on each configuration, the pending list"

budget:
	$(CHANNEL_RUN)$(PYTHON) model/budget.py

lane:
	$(CHANNEL_RUN)$(PYTHON) benches/lane.py

lane-behav:
	$(PYTHON) benches/lane.py --behavioural

eq:
	$(PYTHON) benches/eq.py

vco:
	$(PYTHON) benches/vco.py

vco-start:
	$(PYTHON) benches/vco.py --start

logic:
	$(PYTHON) benches/logic.py

train:
	$(CHANNEL_RUN)$(PYTHON) model/train.py

model:
	$(PYTHON) benches/model.py

pdet:
	$(PYTHON) benches/pdet.py

SEED ?= 1
ifneq ($(shell echo '$(SEED)' | grep -Ex '[1-9][0-9]{0,3}'),$(SEED))
$(error SEED=$(SEED): allowed are whole numbers 1 to 9999)
endif
pdet-mc:
	MISMATCH_SEED=$(SEED) $(PYTHON) benches/pdet_mc.py

LAYOUT ?= all
ifneq ($(filter $(LAYOUT),all check draw),$(LAYOUT))
$(error LAYOUT=$(LAYOUT) is not a mode: allowed are all, check, draw)
endif
layout:
	sh layout/build.sh $(LAYOUT)

ffe-stress:
	$(PYTHON) benches/ffe_stress.py

flow:
	$(PYTHON) flow/flow.py

SWEEP ?= all
JOBS ?= 8
SWEEP_NAMES := all model phases ppm channel jtol bathtub corners dies
ifneq ($(words $(SWEEP)) $(filter $(SWEEP),$(SWEEP_NAMES)),1 $(SWEEP))
$(error SWEEP=$(SWEEP) is not a sweep: allowed are $(SWEEP_NAMES))
endif
ifneq ($(filter $(JOBS),1 2 3 4 5 6 7 8),$(JOBS))
$(error JOBS=$(JOBS): allowed are 1 to 8)
endif
sweeps:
	$(PYTHON) benches/sweeps.py --only $(SWEEP) --jobs $(JOBS)

datasheet:
	$(PYTHON) docs/datasheet.py

checks:
	$(PYTHON) benches/check_ffe.py
	$(PYTHON) benches/check_la.py
	$(PYTHON) benches/check_sqr.py
	$(PYTHON) benches/check_sa.py
	$(PYTHON) benches/check_alex.py
	$(PYTHON) benches/check_demux.py

kat:
	$(PYTHON) -m pytest -q tests

# Every configuration in signoff/: the drawn equaliser's own (DRC, LVS, extraction, its boost rows, its layout
# fault) on a layout built from source, then the lane's at tt, ss and ff (every row on the extracted equaliser) with
# the crossings' (ss_cold, ff_hot_lv) beside it, the cores shared; the crossings' report follows the main one.
# The logic's flow starts first, in the background (3 cores), so that it runs beside every bench from the start;
# the flow bench takes its routed design when signoff reaches it, if built from the same inputs (flow/flow.py).
PREBUILT = $(CURDIR)/build/flow/prebuilt
signoff:
	sh layout/build.sh check
	mkdir -p build/flow; $(PYTHON) flow/flow.py --prebuild $(PREBUILT) --cores 3 > build/flow/prebuilt.log 2>&1 & \
	rc=0; FOGRX_FLOW_PREBUILT=$(PREBUILT) signoff run signoff/fogrx_ffe.toml || rc=1; \
	(signoff run signoff/fogrx_crossings.toml > build/crossings.log 2>&1; echo $$? > build/crossings.rc) & \
	FOGRX_FLOW_PREBUILT=$(PREBUILT) signoff run signoff/fogrx.toml || rc=1; wait; \
	cat build/crossings.log; [ "$$(cat build/crossings.rc)" = 0 ] || rc=1; exit $$rc

pending:
	@echo "---- signoff/pending: what is not met yet ----"
	@cat signoff/pending

# The pending list is printed whatever the verdicts; a failed configuration still fails the target.
test: kat
	rc=0; $(MAKE) --no-print-directory signoff || rc=1; $(MAKE) --no-print-directory pending; exit $$rc

clean:
	rm -rf build
