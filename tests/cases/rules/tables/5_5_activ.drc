if TABLES.include?('activ') || FEOL
  #===============================================
  #----------------- 5.5. Activ ------------------
  #===============================================

  # Rule Act.a: Min. Activ width is 0.15 µm
  logger.info('Executing rule Act.a')
  act_a_value = drc_rules['Act_a'].to_f
  acta_l1 = activ_drw.width(act_a_value.um, euclidian).polygons(0.001)
  acta_l1.output('Act.a', "5.5. Act.a : Min. Activ width : #{act_a_value} µm")
  acta_l1.forget

  # Rule Act.b: Min. Activ space or notch is 0.21 µm
  logger.info('Executing rule Act.b')
  act_b_value = drc_rules['Act_b'].to_f
  actb_l1 = activ_drw.space(act_b_value.um, euclidian).polygons(0.001)
  actb_l1.output('Act.b',
                 "5.5. Act.b : Min. Activ space or notch: #{act_b_value} µm.")
  actb_l1.forget
end
