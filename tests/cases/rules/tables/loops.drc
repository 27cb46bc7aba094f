if TABLES.include?('loops')
  (2...6).each do |met_no|
    mn_f_value = drc_rules['Mn_f'].to_f
    mn_f_l = metal1_drw.width(mn_f_value.um, euclidian)
    mn_f_l.output("M#{met_no}.f", "M#{met_no}.f: Min. Metal#{met_no} width: #{mn_f_value} um")
  end

  via_numbers = [1,
                 2,
                 3]
  via_numbers.each do |via_no|
    vn_g_value = drc_rules['Vn_g'].to_f
    vn_g_l = via1_drw.space(vn_g_value.um, euclidian)
    vn_g_l.output("V#{via_no}.g", "V#{via_no}.g: Min. Via#{via_no} space: #{vn_g_value} um")
  end
end
