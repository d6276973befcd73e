# FLANK report writer
#
# Every deck includes this file after it sets DECK_NAME and DECK_PATH:
#   # %include report.rb
# It defines write_findings, which writes the report database that
# decks/flank.tcl reads:
#   write_findings.call(title, description, findings)
# Each finding is [category, cell names, DBox in um, text]: one cell name or a
# list of them, each of which gets an item of its own. The categories and
# their descriptions come from the '# category NAME description' lines of the
# deck's own header, and a finding in any other category stops the run. The
# last line printed, "flank: finished", tells the harness the deck ran to its end.

write_findings = lambda do |title, description, findings|
  categories = File.readlines(DECK_PATH).map do |line|
    /\A# category (\w+)\s+(.+)\z/.match(line.strip)
  end.compact.map { |match| [match[1], match[2]] }
  raise "#{DECK_NAME}: #{DECK_PATH} declares no category" if categories.empty?
  report_db = RBA::ReportDatabase.new(title)
  report_db.generator = "decks/#{File.basename(DECK_PATH)}"
  report_db.original_file = $input
  report_db.top_cell_name = $top
  report_db.description = description
  category_ids = {}
  categories.each do |name, category_description|
    category = report_db.create_category(name)
    category.description = category_description
    category_ids[name] = category.rdb_id
  end
  count = 0
  findings.each do |name, cell_names, box, text|
    raise "#{DECK_NAME}: category #{name} is not declared" unless category_ids.key?(name)
    [cell_names].flatten.each do |cell_name|
      cell = report_db.cell_by_qname(cell_name) || report_db.create_cell(cell_name)
      item = report_db.create_item(cell.rdb_id, category_ids[name])
      item.add_value(box)
      item.add_value(text)
      count += 1
    end
  end
  report_db.save($report)
  puts "flank: finished, #{count} markers"
end
