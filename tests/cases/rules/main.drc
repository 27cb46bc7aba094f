# frozen_string_literal: true

require 'json'

TABLES = ($tables || 'main').split

#================================================
#------------- LAYERS DEFINITIONS ---------------
#================================================

# %include layers_def.drc

# Method to get DRC values from JSON files
def get_drc_values(logger)
  default_drc_data = JSON.parse(File.read($drc_json_default))
  default_drc_data['drc_rules'] || {}
end

drc_rules = get_drc_values(logger)

#================================================
#------------------- INCLUDES -------------------
#================================================

# %include tables/5_5_activ.drc
# %include tables/5_16_metal1.drc
# %include tables/5_17_metaln.drc
# %include tables/5_19_via1.drc
