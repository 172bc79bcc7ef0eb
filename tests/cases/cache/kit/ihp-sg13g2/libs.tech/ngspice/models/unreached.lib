* a kit file that no section reaches
