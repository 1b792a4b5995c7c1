gc_reset_sync.sv
gc_sync.sv
gc_registers.sv
gc_divider_map.sv
gc_fb_counter.sv
gc_fb_meter.sv
gc_search.sv
gc_rail_watch.sv
gc_slip_watch.sv
gc_lock_detect.sv
gc_pi_filter.sv
gc_sequencer.sv
gc_logic.sv
