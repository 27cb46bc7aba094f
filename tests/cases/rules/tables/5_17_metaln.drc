if TABLES.include?('metaln') || BEOL
  #===============================================
  #----------------- 5.17 Metaln -----------------
  #===============================================

  # Metals/Vias lists
  mets_lay = [metal2_drw, metal3_drw,
              metal4_drw, metal5_drw]
  vias_lay = [via1_drw, via2_drw, via3_drw, via4_drw]
  metal_start_index = 2

  mets_lay.each_with_index do |met_lay, index|
    via_lay = vias_lay[index]
    met_no = index + metal_start_index

    # Rule Mn.a: Min. Metaln width is 0.20µm
    logger.info("Executing rule M#{met_no}.a")
    mn_a_value = drc_rules['Mn_a'].to_f
    mn_a_l = met_lay.width(mn_a_value.um, euclidian)
    mn_a_l.output("M#{met_no}.a", "5.17. M#{met_no}.a: Min. Metal#{met_no} width: #{mn_a_value} μm.")
    mn_a_l.forget

    # Rule Mn.b: Min. Metaln space or notch is 0.21µm
    logger.info("Executing rule M#{met_no}.b")
    mn_b_value = drc_rules['Mn_b'].to_f
    mn_b_l = met_lay.space(mn_b_value.um, euclidian)
    mn_b_l.output("M#{met_no}.b", "5.17. M#{met_no}.b: Min. Metal#{met_no} space or notch: #{mn_b_value} μm.")
    mn_b_l.forget

    next if PRECHECK_DRC

    # Rule Mn.e: Min. space of Metal(n) lines if, at least one line is wider than 0.39 µm is 0.24 um
    logger.info("Executing rule M#{met_no}.e")
    mn_e_value = drc_rules['Mn_e'].to_f
    mn_e_width = drc_rules['Mn_e_w'].to_f / 2
    mn_e_l1 = met_lay.sized(-1 * mn_e_width.um).sized(mn_e_width.um)
    mn_e_l = met_lay.sep(mn_e_l1, mn_e_value.um, euclidian)
    mn_e_l.output("M#{met_no}.e",
                "5.17. M#{met_no}.e Min. space of Metal#{met_no} lines if one is wider than #{mn_e_width} µm is #{mn_e_value} um")
    mn_e_l1.forget
    mn_e_l.forget
  end
end
