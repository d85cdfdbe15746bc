print-%:
	@echo "$*: $(abspath $(firstword $(MAKEFILE_LIST)))"

finish:
	@true
