if TABLES.include?('via1') || BEOL
  #================================================
  #------------------ 5.19. Via1 ------------------
  #================================================

  # Rule V1.b1_nr: Via1 array size from which V1.b1 applies is more than 3 rows
  logger.info('Executing rule V1.b1_nr')
  v1_b1_nr_value = drc_rules['V1_b1_nr'].to_i
  v1b1_l = via1_drw.space(0.29.um, euclidian)
  v1b1_l.output('V1.b1_nr', "5.19. V1.b1_nr : Via1 arrays of more than #{v1_b1_nr_value} rows")
  v1b1_l.forget
end
