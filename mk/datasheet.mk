# DATASHEET PLOTS
# From a sign-off run (default: the last one in build/signoff/joitap): the
# model records of its model bench and the change bench's run at tt.
# Outside CI; needs python3 with matplotlib.

DATASHEET_RUN ?= build/signoff/joitap

.PHONY: datasheet-plots

datasheet-plots:
	$(MAKE) --no-print-directory model-records MODEL_RUN=$(DATASHEET_RUN)
	python3 scripts/datasheet_plots.py --records build/model/records \
	    --transitions $(DATASHEET_RUN)/spec/change/tt/transitions.txt --out doc
