<?xml version="1.0" encoding="utf-8"?>
<klayout-macro>
 <description>Register the SG13G2_SCL PCell library</description>
 <version/>
 <category>pymacros</category>
 <prolog/>
 <epilog/>
 <doc/>
 <autorun>true</autorun>
 <autorun-early>false</autorun-early>
 <priority>0</priority>
 <shortcut/>
 <show-in-menu>false</show-in-menu>
 <group-name/>
 <menu-path/>
 <interpreter>python</interpreter>
 <dsl-interpreter-name/>
 <text># Register the SG13G2_SCL library
import scl.pcells

scl.pcells.SclLibrary()
</text>
</klayout-macro>
