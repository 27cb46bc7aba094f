# frozen_string_literal: true

drc_rules = get_drc_values(logger)

# %include tables/loops.drc
