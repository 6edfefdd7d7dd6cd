# fused_booth_slice: draw the cells, run the tests and sign off

CELLS := boothenc tap
GDS := $(addprefix build/gds/,$(addsuffix .gds,$(CELLS)))
TCLSH ?= tclsh
SIGNOFF ?= signoff
CONFIG := signoff/fused_booth_slice.toml

.PHONY: all cells lef test signoff pending benches clean

all: lef

cells: $(GDS)

define cell_rule
build/gds/$(1).gds: cells/$(1)/$(1).tcl tech/template.tcl tech/rows.tcl tech/draw.sh
	tech/draw.sh $(1) build/gds
endef
$(foreach cell,$(CELLS),$(eval $(call cell_rule,$(cell))))

# Committed LEF views are refreshed here and compared by signoff's rebuilt check.
lef: cells
	mkdir -p lef
	for cell in $(CELLS); do cp build/gds/$$cell.lef lef/$$cell.lef; done

benches: benches/boothenc_load.sp

benches/boothenc_load.sp: benches/boothenc_load.tcl benches/encoder_walk.tcl
	$(TCLSH) benches/boothenc_load.tcl

include verify/Makefile.inc

test: cells verify-tcl verify-boothenc signoff

# SIGNOFF OPEN passes while the pending list holds what is not met yet.
signoff: cells
	@status=0; $(SIGNOFF) run $(CONFIG) > build/signoff.txt 2>&1 || status=$$?; \
	cat build/signoff.txt; \
	echo "signoff/pending:"; grep -v '^[[:space:]]*#' signoff/pending | grep -v '^[[:space:]]*$$' | sed 's/^/  /'; \
	verdict=$$(tail -n 1 build/signoff.txt); \
	case "$$verdict" in \
	  "SIGNOFF PASS"*|"SIGNOFF OPEN"*) exit 0 ;; \
	  *) echo "make: signoff ended with: $$verdict (exit $$status)"; exit 1 ;; \
	esac

pending:
	@grep -v '^[[:space:]]*#' signoff/pending | grep -v '^[[:space:]]*$$'

clean:
	rm -rf build
