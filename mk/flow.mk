# SAR control place and route

.PHONY: flow

# Run the stock flow and print its slack and routing figures
flow:
	flow/flow_bench.sh
