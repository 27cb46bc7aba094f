# frozen_string_literal: true

# %include layers_def.drc
# %include tables/5_16_metal1.drc
# %include tables/5_99_absent.drc
