# Wide-metal spacing of a drawn cell: rules M1.e, M1.f and Mn.e, Mn.f (n = 2 to 5) of the kit's
# layout rules, with the values of the kit's KLayout deck.
#
# The kit's deck writes each of these as the separation between the metal and its own wide
# part. On this machine's KLayout that finds a narrow line beside a wide one, but not two wide
# lines facing each other: two 30 um Metal5 plates 0.4 um apart, or two 0.5 um Metal2 lines
# 0.22 um apart, give nothing. This script writes each rule as a space check of the metal with
# the parallel-run limit, and keeps the pairs that touch a wide part.
#
#   klayout -b -r layout/wide_space.drc -rd input=build/layout/tia.gds
#
# prints one line per rule, "RULE COUNT", and then "at X Y" (um) for each place.

require "json"

source($input)
deck = File.join(ENV["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json")
values = JSON.parse(File.read(deck))["drc_rules"]

metals = [["M1", 8, "M1"], ["M2", 10, "Mn"], ["M3", 30, "Mn"], ["M4", 50, "Mn"], ["M5", 67, "Mn"]]
metals.each do |name, layer, key|
  metal = input(layer, 0).merged
  ["e", "f"].each do |rule|
    space = values["#{key}_#{rule}"]
    width = values["#{key}_#{rule}_w"]
    run = values["#{key}_#{rule}_cr"]
    [space, width, run].each { |v| raise "no value for #{key}.#{rule} in #{deck}" if v.nil? }
    # the parts of the metal at least width wide
    wide = metal.sized(-(width / 2.0).um).sized((width / 2.0).um)
    pairs = metal.space(space.um, projection_limits((run + 0.001).um, nil))
    places = pairs.polygons.interacting(wide)
    puts "#{name}.#{rule} #{places.count}"
    places.each { |p| puts "  at #{p.bbox.center.x.round(3)} #{p.bbox.center.y.round(3)}" }
  end
end
