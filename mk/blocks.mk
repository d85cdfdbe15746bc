BLOCK_MEASURE_TESTS = ls pgood dis psw
TESTS += block-measure-tests

# known-answer tests of the block benches' measurements, no kit needed
.PHONY: block-measure-tests
block-measure-tests:
	mkdir -p build/blocks
	for test in $(BLOCK_MEASURE_TESTS); do \
	    (cd benches/blocks && ROOT=$(CURDIR) ngspice -b $${test}_measure_test.sp) \
	        > build/blocks/$${test}_measure_test.log 2>&1 \
	        || { cat build/blocks/$${test}_measure_test.log; echo "$${test}_measure_test failed"; exit 1; }; \
	    grep -q "$${test}_measure_test passed" build/blocks/$${test}_measure_test.log \
	        || { echo "$${test}_measure_test printed no verdict"; exit 1; }; \
	    echo "$${test}_measure_test passed"; \
	done
