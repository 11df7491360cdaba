load dac_core
gds write dac_core.gds
quit -noprompt
