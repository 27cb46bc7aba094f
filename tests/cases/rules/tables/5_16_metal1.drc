if TABLES.include?('metal1') || BEOL
  #================================================
  #----------------- 5.16. Metal1 -----------------
  #================================================

  # Rule M1.a: Min. Metal1 width is 0.16µm
  logger.info('Executing rule M1.a')
  m1_a_value = drc_rules['M1_a'].to_f
  m1_a_l = metal1_drw.width(m1_a_value.um, euclidian)
  m1_a_l.output('M1.a', "5.16. M1.a: Min. Metal1 width: #{m1_a_value} μm.")
  m1_a_l.forget

  # Rule M1.b: Min. Metal1 space or notch is 0.18µm
  logger.info('Executing rule M1.b')
  m1_b_value = drc_rules['M1_b'].to_f
  m1_b_l = metal1_drw.space(m1_b_value.um, euclidian)
  m1_b_l.output('M1.b', "5.16. M1.b: Min. Metal1 space or notch: #{m1_b_value}μm.")
  m1_b_l.forget

  # Rule M1.z is switched off
  # m1_z_l.output('M1.z', "5.16. M1.z: Min. Metal1 width: #{m1_z_value} μm.")
end
