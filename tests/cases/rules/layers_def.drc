polygons_count = 0

def get_polygons(layer, data_type)
  ps = polygons(layer, data_type)
  $run_mode == 'deep' ? ps : ps.merged
end

activ_drw = get_polygons(1, 0)
count = activ_drw.count
logger.info("activ_drw has #{count} polygons")
polygons_count += count

gatpoly_drw = get_polygons(5, 0)
count = gatpoly_drw.count
logger.info("gatpoly_drw has #{count} polygons")
polygons_count += count

metal1_drw = get_polygons(8, 0)
count = metal1_drw.count
logger.info("metal1_drw has #{count} polygons")
polygons_count += count

metal1_pin = get_polygons(8, 2)
count = metal1_pin.count
logger.info("metal1_pin has #{count} polygons")
polygons_count += count

metal1_text = labels(8, 25)
count = metal1_text.count
logger.info("metal1_text has #{count} labels")
polygons_count += count
