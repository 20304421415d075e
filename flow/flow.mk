# Stock OpenROAD flow on the logic, with its routed figures

.PHONY: flow flow-test flow-sources

flow: weights
	flow/run.sh

# Report readers of flow/run.sh against known answers
flow-test:
	flow/test_figures.sh

flow-sources:
	@echo $(RTL_SOURCES)
