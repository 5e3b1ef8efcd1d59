*ng_script
* Read right after the transient, in a deck that sets stop_time by .csparam.
* A run that stopped short leaves every later reading missing rather than
* wrong, so each verdict starts from this flag.
let ran_to_end = time[length(time) - 1] ge stop_time - 1n
