model_goal := $(.DEFAULT_GOAL)

OPENVAF ?= openvaf
MODEL_BUILD ?= build/model

.PHONY: model

model: $(MODEL_BUILD)/biora.osdi

# openvaf leaves no file on an error, but an older one would remain, so it
# is removed first and the log is searched as well as the exit code
$(MODEL_BUILD)/biora.osdi: model/biora.va $(lastword $(MAKEFILE_LIST))
	@mkdir -p $(MODEL_BUILD)
	@rm -f $@
	$(OPENVAF) $< -o $@ > $(MODEL_BUILD)/openvaf.log 2>&1 \
		|| { cat $(MODEL_BUILD)/openvaf.log; echo "openvaf failed on $<" >&2; rm -f $@; exit 1; }
	@if grep -qi 'error' $(MODEL_BUILD)/openvaf.log || ! test -s $@; then \
		cat $(MODEL_BUILD)/openvaf.log; echo "openvaf reported an error on $<" >&2; rm -f $@; exit 1; fi

# keep the including makefile's default goal
.DEFAULT_GOAL := $(model_goal)
