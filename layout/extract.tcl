# flat extraction of the drawn block for the wells bench, run in its own folder with LAYOUT set
gds read $env(LAYOUT)
load vco_tune
select top cell
flatten vco_tune_flat
load vco_tune_flat
extract do local
extract no resistance
extract all
quit -noprompt
