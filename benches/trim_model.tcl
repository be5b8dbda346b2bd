# trim_model: the trim search on the real-number model, with tables made at this corner

source [file join [file dirname [info script]] model_tables.tcl]
source [file join [file dirname [info script]] trim_search_run.tcl]

puts [trim_search_run [tables::make] $env(SIGNOFF_DIR)]
