CONFIG  := signoff/giro-cross.toml
SIGNOFF := signoff
BENCHES := typical channel threshold noise tac stability startup powerdown

.PHONY: all rtl typical corners mismatch crossings tpwalk tac-compare model cal flow test datasheet clean

all: rtl

rtl:
	$(MAKE) -C rtl

typical: rtl layout
	$(SIGNOFF) sim $(CONFIG) typical --corner tt

corners: rtl layout
	for bench in $(BENCHES); do $(SIGNOFF) sim $(CONFIG) $$bench --samples 0 || exit 1; done

# Thirty samples a corner of the trim, and 300 a corner of the comparator's
# untrimmed offset, against ten and none in CI. The tables are kept, misses
# included. signoff draws mismatch samples at the typical corner unless told a
# corner, so the offset bench runs once for each corner.
OFFSET_CORNERS := tt slow_cold slow_hot fast_hot

MISMATCH_RUN ?= `make mismatch` on commit $(shell git rev-parse --short HEAD) ($(shell date +%F))

mismatch: rtl layout
	mkdir -p build
	$(SIGNOFF) sim $(CONFIG) threshold --samples 30 --out build/signoff/mismatch_threshold | tee build/mismatch.log
	python3 benches/mismatch_table.py doc/mismatch_table.md build/signoff/mismatch_threshold/spec --run "$(MISMATCH_RUN)"
	for corner in $(OFFSET_CORNERS); do \
	    $(SIGNOFF) sim $(CONFIG) offset --corner $$corner --samples 300 --out build/signoff/mismatch_offset_$$corner \
	        | tee build/offset_mismatch_$$corner.log || exit 1; \
	done
	python3 benches/offset_table.py doc/offset_table.md $(foreach corner,$(OFFSET_CORNERS),build/signoff/mismatch_offset_$(corner)/spec/offset)

# The logic bench around the model, once with each corner's parameters
cal:
	$(MAKE) -s -C rtl test

# Placed and routed logic, its timing at the slow and fast Liberty, and its picture
flow:
	python3 flow/run.py
	$${PYTHON_EXE:-python3} layout/picture.py build/flow/results/ihp-sg13g2/giro_cal/base/6_final.gds doc/giro_cal_layout.png 480 480

# Outside CI: each block's shortest bench at the corners that CI does not run.
# The results are kept in doc/crossings.md, misses included.
crossings: rtl
	$(SIGNOFF) sim benches/crossings.toml startup stability noise tac frontend core --out build/signoff/crossings

# Outside CI: walk with test pulses of 5 to 50 fC at the four corners, for the
# datasheet, which reads it from build/signoff/tp_walk_<corner>.
TP_WALK_CORNERS := tt slow_cold slow_hot fast_hot
TP_WALK_JOBS    := 4

tpwalk: rtl layout
	printf '%s\n' $(TP_WALK_CORNERS) | xargs -P $(TP_WALK_JOBS) -I CORNER sh -c \
	    '$(SIGNOFF) sim benches/tp_walk.toml tp_walk --corner CORNER --out build/signoff/tp_walk_CORNER'

# Outside CI: the tac bench on the TAC's schematic at the four corners, for the
# datasheet's table against the whole run's extracted figures.
tac-compare: rtl layout
	$(SIGNOFF) sim $(CONFIG) tac --schematic -j 4 --out build/signoff/tac_schematic

# The model bench at each corner, three at a time, then each corner's
# parameter file into tests/cases/ and the model's long records into doc/.
MODEL_CORNERS := tt slow_cold slow_hot fast_hot
MODEL_JOBS    := 3

model: rtl layout
	mkdir -p build/model
	iverilog -g2012 -gspecify -Wno-timescale -s model_tb -o build/model/model_tb.vvp \
	    model/model_tb.sv model/giro_cross_model.sv rtl/giro_cal.sv build/rtl/kit_cells.v
	printf '%s\n' $(MODEL_CORNERS) | xargs -P $(MODEL_JOBS) -I CORNER sh -c \
	    '$(SIGNOFF) sim $(CONFIG) model --corner CORNER --out build/signoff/model_CORNER > build/model/CORNER.log 2>&1; \
	     status=$$?; cat build/model/CORNER.log; exit $$status'
	python3 model/records.py

test: rtl layout
	python3 -m unittest discover -s tests -v
	$(MAKE) -C rtl test
	for config in signoff/*.toml; do \
	    case $$config in *.limits.toml) continue ;; esac; \
	    $(SIGNOFF) run $$config || exit 1; \
	done

# RUN names the whole signoff run under build/signoff, for example
# make datasheet RUN="CI's run on a fresh clone of commit 1a2b3c4 (2026-12-22)".
# Without it the run is named by its report's time and the last commit before
# it. SIDE_RUN names where make tpwalk and make tac-compare ran, when that was
# not the same build folder. The inputs are read before any plot is redrawn.
datasheet:
	python3 doc/datasheet.py --check --run "$(RUN)" --side-run "$(SIDE_RUN)"
	python3 doc/plots.py
	python3 doc/datasheet.py --run "$(RUN)" --side-run "$(SIDE_RUN)"

clean:
	rm -rf build

.PHONY: layout core tac-core

# Both drawn blocks, the comparator and the TAC
layout:
	$${PYTHON_EXE:-python3} layout/comparator.py build/layout/comparator.gds
	$${PYTHON_EXE:-python3} layout/tac.py build/layout/tac.gds

core: layout
	$(SIGNOFF) run signoff/comparator.toml

# The drawn TAC alone: DRC, LVS, extraction and the tac_core row at the four corners,
# then its picture
tac-core: layout
	$(SIGNOFF) run signoff/tac.toml
	$${PYTHON_EXE:-python3} layout/picture.py build/layout/tac.gds doc/tac_layout.png 1400 320
