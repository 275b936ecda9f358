# ---- Makefile : GDS of the drawn blocks from their Magic scripts ----------------------------------

MAGIC   ?= magic
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
OUT     := ../build/layout
BLOCKS  := sense_amp mic_source

.PHONY: all clean $(BLOCKS)

all: $(BLOCKS)

$(BLOCKS): %: $(OUT)/%.gds

# one block: batch Magic on its script, log beside the GDS
$(OUT)/%.gds: %.tcl
	@mkdir -p $(OUT)
	LAYOUT_OUT=$(OUT) $(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) $< > $(OUT)/$*.log 2>&1 < /dev/null
	@test -s $@ || { echo "layout: $@ not written, see $(OUT)/$*.log"; exit 1; }

clean:
	rm -f $(addprefix $(OUT)/,$(addsuffix .gds,$(BLOCKS)) $(addsuffix .log,$(BLOCKS)))
