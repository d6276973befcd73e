# Stand-in deck that renames a kit device class

# category lv_overstress     stand-in category
# category hv_short_channel  stand-in category
# category unranged_net      stand-in category
#
# reads domain lines
#
# Gives the kit's npn13G2v extractor the class name npn13G2x, which no FLANK
# deck knows, and then runs the device-class deck, which must stop.

module RenameClass
  def name=(value)
    super(value == 'npn13G2v' ? 'npn13G2x' : value)
  end
end
RBA::GenericDeviceExtractor.prepend(RenameClass)

# %include ../../../decks/device_class.lvs
