# arutile build and test

MAGIC_RUN := tclsh tilers/magic.tcl
PRIMITIVES := $(basename $(notdir $(wildcard primitives/*.tcl)))
LEAVES := $(wildcard cells/*.mag)
TILERS := $(wildcard tilers/*.tcl)
LAYOUTS := $(PRIMITIVES:%=build/mag/%.mag)

.PHONY: all cells test unit tapring signoff clean

all: $(LAYOUTS) build/sweep.done build/access.done

# Tile one primitive; its netlist is written beside the layout
build/mag/%.mag: primitives/%.tcl $(TILERS) $(LEAVES)
	$(MAGIC_RUN) $<

# Tile a ring after the cell it guards
guarded = $(shell sed -n 's/^[a-z_]*::build .* around \([a-z0-9_]*\).*/\1/p' primitives/$(1).tcl)
$(foreach primitive,$(PRIMITIVES),$(foreach cell,$(call guarded,$(primitive)),$(eval build/mag/$(primitive).mag: build/mag/$(cell).mag)))

# Primitives that guard a cell with a ring
GUARDED := $(strip $(foreach primitive,$(PRIMITIVES),$(if $(call guarded,$(primitive)),$(primitive))))

# Tile the fixed parameter sweep of every tiler, beside the primitives
build/sweep.done: sweep/sets.tcl $(TILERS) $(LEAVES)
	$(MAGIC_RUN) $<
	touch $@

# Tile the access cell of every primitive
build/access.done: access/cells.tcl $(LAYOUTS) $(TILERS)
	$(MAGIC_RUN) $<
	touch $@

# Redraw the committed leaf cells
cells:
	$(MAGIC_RUN) cells/leaf.tcl ARUTILE_OUT=cells

# Check the tap rings and supply metal of the guarded primitives
tapring: $(LAYOUTS)
	$(MAGIC_RUN) checks/tap_ring.tcl ARUTILE_OUT=build/tap_ring "ARUTILE_CELLS=$(GUARDED)"

unit: all
	tclsh tests/all.tcl

signoff: all
	signoff run signoff/primitives.toml

# Run the tests and the sign-off, then print what is still open
test: all
	@status=0; \
	tclsh tests/all.tcl || status=1; \
	signoff run signoff/primitives.toml || status=1; \
	echo "== signoff/pending"; cat signoff/pending; \
	echo "== tests/misses"; cat tests/misses; \
	exit $$status

clean:
	rm -rf build
