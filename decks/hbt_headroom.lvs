# FLANK HBT headroom deck

# category vce_headroom  npn13G2 whose collector and emitter nets span more than the limit
# category unranged_net  collector or emitter net of an npn13G2 that reaches no voltage
#
# reads domain lines
# reads limits
#
# Limit, from decks/hbt_headroom.tcl:
#   limit(vce)  the minimum NPN13G2_BVCEO (process specification section 3.1)
#
# Run it through decks/flank.tcl, which passes
#   -rd input=GDS -rd top=CELL -rd supplies=FILE -rd report=LYRDB
#   -rd limits=FILE -rd limit_vce=VOLTS
# and reads the report. The net voltages come from decks/net_voltages.rb.

DECK_NAME = 'hbt_headroom'
DECK_PATH = File.expand_path(__FILE__)

# Read the limit before the extraction, so that a bad one stops the run at once
raise "#{DECK_NAME}: no -rd limits=...; run the deck through decks/flank.tcl" if $limits.to_s.strip.empty?
raise "#{DECK_NAME}: #{$limits} sets no limit(vce)" if $limit_vce.nil?
unless $limit_vce.to_s =~ /\A\s*[-+]?(\d+(\.\d*)?|\.\d+)([eE][-+]?\d+)?\s*\z/
  raise "#{DECK_NAME}: #{$limits} gives no number as limit(vce) ('#{$limit_vce}')"
end
VCE_LIMIT = $limit_vce.to_f
raise "#{DECK_NAME}: #{$limits} sets limit(vce) to #{VCE_LIMIT}; it must be above 0" unless VCE_LIMIT > 0

# %include net_voltages.rb

# Name the bipolar classes that the deck counts but does not judge, and why
NOT_JUDGED = {
  'npn13G2l' => 'section 3.2 of the process specification gives figures of its own',
  'npn13G2v' => 'its minimum BVCEO is 2.2 V (process specification section 3.3)',
  'pnpMPA' => 'the process specification gives no breakdown figure for it'
}.freeze

findings = []
judged = 0
passed_over = Hash.new(0)
unranged = {}

# Describe a terminal with its net and range
describe = lambda do |device, name|
  net = device.net_for_terminal(name)
  "#{name} on #{net ? net.expanded_name : 'no net'} (#{range_text.call(net)})"
end

# Judge each npn13G2 by its collector-emitter span in either direction
circuit.each_device do |device|
  class_name = device.device_class.name
  next unless class_name == 'npn13G2' || NOT_JUDGED.key?(class_name)
  box = terminal_box.call(device, 'E')
  where = "#{class_name} #{device.expanded_name} in #{cell_at.call(box).first} " \
          "at (#{format('%.3f, %.3f', box.center.x, box.center.y)})"
  if NOT_JUDGED.key?(class_name)
    passed_over[class_name] += 1
    puts "#{DECK_NAME}: #{where}: not judged, because #{NOT_JUDGED[class_name]}"
    next
  end
  judged += 1

  # Report a collector or emitter net with no range, once for each net
  nets = %w[C E].to_h { |name| [name, device.net_for_terminal(name)] }
  missing = nets.reject { |_name, net| net && net_range.key?(net.cluster_id) }
  unless missing.empty?
    puts "#{DECK_NAME}: #{where}: #{describe.call(device, 'C')}, #{describe.call(device, 'E')}: not ranged"
    missing.each do |name, net|
      key = net ? net.cluster_id : "#{device.id}.#{name}"
      (unranged[key] ||= [net, RBA::DBox.new, []])[1] += terminal_box.call(device, name)
      unranged[key][2] << "#{name} of npn13G2 #{device.expanded_name}"
    end
    next
  end

  # Take the larger of collector high less emitter low and emitter high less collector low
  collector = net_range[nets['C'].cluster_id]
  emitter = net_range[nets['E'].cluster_id]
  forward = collector[1] - emitter[0]
  reverse = emitter[1] - collector[0]
  largest = [forward, reverse].max
  puts "#{DECK_NAME}: #{where}: #{describe.call(device, 'C')}, #{describe.call(device, 'E')}; " \
       "spans C-E #{volts_text(forward)} V, E-C #{volts_text(reverse)} V"
  next unless largest > VCE_LIMIT + LIMIT_TOLERANCE

  direction = forward >= reverse ? 'with C above E' : 'with E above C'
  findings << ['vce_headroom', cell_at.call(box), box,
               "npn13G2 #{device.expanded_name}: #{describe.call(device, 'C')}, #{describe.call(device, 'E')}; " \
               "span #{volts_text(largest)} V #{direction}, above the #{volts_text(VCE_LIMIT)} V limit"]
end

# Report the unranged nets with every npn13G2 terminal on them
unranged.each_value do |net, box, users|
  pieces = RBA::Region.new(box.to_itype(dbu))
  findings << ['unranged_net', cells_over.call(pieces), box,
               "net #{net ? net.expanded_name : 'none'} on #{users.sort.join(', ')} reaches no supply or port"]
end

# Print the counts, the judged one always, 0 included
puts "#{DECK_NAME}: #{judged} npn13G2 judged against #{volts_text(VCE_LIMIT)} V"
NOT_JUDGED.each_key do |class_name|
  puts "#{DECK_NAME}: #{passed_over[class_name]} #{class_name} not judged" if passed_over[class_name].positive?
end

write_report.call('FLANK HBT headroom', findings)
