# ----------------------------------------------------------------------------------------------
# flow.mk               trim decoder through the stock OpenROAD flow
# ----------------------------------------------------------------------------------------------
# By hand: the run goes to build/flow (signoff's bench 'flow' gives it its own folder).
.PHONY: flow
flow:
	$(PYTHON) flow/trimdec.py
