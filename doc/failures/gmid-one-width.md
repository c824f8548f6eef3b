# gm/ID tables at one width

The gm/ID tables were swept with one device 5 um wide, but the kit bins its models by width, so a 6 x 100/1 um pfet at VSG = 0.823 V and tt carried 2.18 uA where the tables predicted 2.98 uA. The sweep now places one device in each of the kit's six width bins, read from its model cards, and the look-up takes a size from the bin that holds its own answer. The same case is now within 4 % (pytest, test_tool_against_the_kit, against an ngspice run of the kit), and a table at the old bin alone would be 21 % off, which the test's 8 % bound catches.
