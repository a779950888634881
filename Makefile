CONFIG  := signoff/giro-cross.toml
SIGNOFF := signoff
BENCHES := typical channel threshold noise tac stability startup powerdown

.PHONY: all rtl typical corners mismatch crossings test datasheet clean

all: rtl

rtl:
	$(MAKE) -C rtl

typical: rtl
	$(SIGNOFF) sim $(CONFIG) typical --corner tt

corners: rtl
	for bench in $(BENCHES); do $(SIGNOFF) sim $(CONFIG) $$bench --samples 0 || exit 1; done

# Thirty samples a corner of the trim, and 300 of the comparator's untrimmed
# offset, against ten and none in CI. The tables are kept, misses included.
mismatch: rtl layout
	mkdir -p build
	$(SIGNOFF) sim $(CONFIG) threshold --samples 30 --out build/signoff/mismatch_threshold | tee build/mismatch.log
	cp build/signoff/mismatch_threshold/spec/table.md doc/mismatch_table.md
	$(SIGNOFF) sim $(CONFIG) offset --samples 300 --out build/signoff/mismatch_offset | tee build/offset_mismatch.log
	cp build/signoff/mismatch_offset/spec/table.md doc/offset_table.md

# Outside CI: each block's shortest bench at the corners that CI does not run.
# The results are kept in doc/crossings.md, misses included.
crossings: rtl
	$(SIGNOFF) sim benches/crossings.toml startup stability noise tac frontend core --out build/signoff/crossings

test: rtl layout
	python3 -m unittest discover -s tests -v
	$(MAKE) -C rtl test
	for config in signoff/*.toml; do \
	    case $$config in *.limits.toml) continue ;; esac; \
	    $(SIGNOFF) run $$config || exit 1; \
	done

datasheet:
	python3 doc/datasheet.py

clean:
	rm -rf build

.PHONY: layout core

layout:
	$${PYTHON_EXE:-python3} layout/comparator.py build/layout/comparator.gds

core: layout
	$(SIGNOFF) run signoff/comparator.toml
