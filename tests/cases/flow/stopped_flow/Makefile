print-%:
	@echo "$*: $(abspath $(firstword $(MAKEFILE_LIST)))"

finish:
	@echo "routing stopped"
	@exit 1
