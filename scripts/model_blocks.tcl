namespace eval model_blocks {}
