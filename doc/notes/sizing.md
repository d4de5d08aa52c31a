# Sizing tables: notes

The tables and how they are made: sizing/README.md. The design failures met while making them are
in doc/design-notes.md, section "Sizing tables".
